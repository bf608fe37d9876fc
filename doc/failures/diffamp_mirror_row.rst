Difference amplifier mirror row
===============================

The first cut of layout/diffamp.py drew the 18 PMOS mirror units of opamp_p as one row of 18
fingers, w = 32 um each, with one drain strip shared by every two fingers. It failed both
drawn checks of `signoff run signoff/diffamp.toml --only drc,lvs` (commit 580d552 plus
working-tree changes):

- LVS gave XM6 (TAIL) 256 um and XM8 (OUT) 256 um of width against 192 um and 320 um in the
  schematic.
- Magic's LU.3 rule found P diffusion more than 15 um from the N tap in the middle of the
  32 um fingers.
- KLayout found vias off the 5 nm grid where a via was centred on a pad of odd size.

Cause: with two units a drain strip the row has nine strips, and the split of 1, 3 and 5 strips
(diode, tail, second stage) can't be mirrored about the middle. The strip pattern that was
typed gave four strips to both TAIL and OUT. The 32 um fingers put the centre of the well too far
from the guard ring.

Fix: 36 fingers of w = 16 um, two fingers (one drain strip) a unit, so every group has an even
number of strips and the pattern is written as one half and its mirror image. Every via centre
is snapped to the grid. The same run then passes DRC and LVS.
