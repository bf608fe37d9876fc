Output filter stacked MIM site
==============================

The first stacked site of the output filter placed the cap_mim_m3_2 unit of w = l = 29 um
exactly over the cap_mim_m3_1 unit of the same size, capm2 centred on capm, with the upper
unit mirrored so that the two units' bottom-plate contacts lie on opposite sides. In a
configuration of that one site (not kept), `signoff run --only drc,lvs,pex -j 2` at commit
0bf5eff plus working-tree changes matched both devices in LVS and found nothing in the KLayout
deck, but Magic's full rules gave 151 errors of cap2m.11 (MiM2 cap spacing to unrelated metal4
under 1.34 um) along the right edge of capm2.

Cause: the generator of cap_mim_m3_1 puts the met4 strip that contacts its bottom plate 1.16 um
from capm. Over a stacked site that strip is met4 of another net, 1.16 um from capm2.

Fix: the upper unit is moved 0.2 um toward its own contacts, which leaves 1.36 um to the strip.
capm2 still covers the contacts of the lower unit's capm, as cap2m.8 requires. The same run then
passes DRC in both decks and extracts the two devices, and the shift is a constant of the shared
stacked-site step.
