Output filter corner below its floor at ss_hot
==============================================

The output filter was first sized from the plan's starting point, RF of 4 kOhm a line (two
res_high_po segments of 1.41 x 7.66 um) with CD of 20.4 pF and CG of 13.6 pF. Its differential
corner sat near 0.7 MHz at tt, and the corner bench gave 0.532 MHz at ss_hot against the row's
floor of 0.6 MHz (``signoff sim signoff/outfilt.toml corner --corner ss_hot --schematic`` on a copy
of commit 0bf5eff with that length).

Cause: the corner moves with the resistor and capacitor corners together. At ss_hot both are high
and the resistor's temperature coefficient adds to them, so the corner falls by about a quarter
from tt, while ff_hot raises it by about a quarter. A nominal corner near 0.7 MHz leaves no room at
the slow end of the 0.6 to 1.5 MHz window.

Fix: RF of 3 kOhm a line (two segments of 1.41 x 5.44 um), with CD and CG unchanged, so that CD
stays ten times the ADC's 2 pF. The drawn cell's corner is 0.884 MHz at tt, 0.685 MHz at ss_hot
and 1.117 MHz at ff_hot (``signoff run signoff/outfilt.toml`` at commit e940f39). The supply rows
from 1 to 100 MHz lose about 2.5 dB of attenuation above the corner and keep at least 3.9 dB of
margin at every corner and level in the sign-off run of the front end at the same commit.
