Input stage string guard ring
=============================

The first cut of layout/inamp.py drew the 66 string segments with the generator's guard-ring
metal on the left, right and top sides (viagl, viagr and viagt), tied the dummies to the side
bars, and put the VSS trunk, which comes down to the top of the ring, at x = -26 um. LVS matched,
and DRC failed in `signoff run signoff/inamp.toml --only drc,lvs -j 2` (commit 76503bd plus
working-tree changes):

- ct.2 and mcon.2 (mcon spacing under 0.19 um) and m1.1 and met1.1 (met1 under 0.14 um wide) at
  the two top corners of the ring, at x = -205.1 and +205.1 um.
- m3.2 and met3.2 (met3 spacing under 0.3 um) between the VSS trunk and the trunk of tap A8 at
  x = -24.84 um, which runs from the string's bottom joint up to the first bus level over the
  same height.

Cause: where the top bar meets a side bar, the generator places the contacts of both, and they
come closer than the rule. The VSS trunk was given the first place in the channel without a look
at the tap positions.

Fix: the ring gets metal on its top side only. Each dummy is shorted by a met1 strip from its
bottom contact to the top bar, which also ties it to VSS. The VSS trunk moved to x = -20 um,
4.8 um from the A8 trunk. The same run then passes DRC and LVS.
