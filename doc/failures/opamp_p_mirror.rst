PMOS-input op-amp mirror headroom
=================================

With nfet_01v8 in the mirror load of opamp_p, the input pair of the difference amplifier kept
only 23 mV of Vds - Vdsat at ff, 1.62 V and 85 C, below the 50 mV that every pair must keep (a block bench of the difference amplifier and
VREF buffer with ideal bias currents, run outside the project bench set).

Cause: the pair's input common mode is lowered to about 0.6 V by the shunts, and the mirror's
gate-source voltage sits between that and VSS.

Fix: nfet_01v8_lvt for the mirror and the second stage. The same block bench gives the pair 0.13 V at
that crossing.
