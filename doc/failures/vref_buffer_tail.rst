VREF buffer tail at sf and -40 C
================================

At sf, 1.62 V and -40 C the tail units of the VREF buffer (XM6A to XM6F in its opamp_p) keep
38.6 mV of Vds - Vdsat, against the 50 mV that every tail must keep (``make crossings`` at commit
a3b3f49 plus working-tree changes, crossing sf_1v62_cold). The buffer still works there: its phase
margin is 88.7 degrees and the supply gain at 1 MHz is -42.1 dB.

Cause: the kit's sf corner gives pfet_01v8_lvt a threshold near 0.75 V at -40 C, above the
0.69 V of ss_cold. The weak-inversion pair needs 0.70 V of source-gate voltage at 6 uA, so the tail
node sits at 1.51 V with the input at VDD/2, and the tail units are left 0.108 V against a Vdsat
of 0.069 V (operating point of the opcheck deck with probes added, run by hand outside the
project bench set). The difference amplifier's own op-amp is not affected, since its shunts
lower its input common mode.

Fix, not yet chosen. Two trials ran with ``signoff sim`` on a copy of crossings/blocks.toml that
points at changed copies of the cells (commit 580d552 plus working-tree changes, diffamp as its
schematic), and neither is applied:

.. list-table::
   :header-rows: 1

   * - change
     - tail margin at sf_1v62_cold
     - cost
   * - IB_VREF halved in bias (XM10 and XM11 w=5)
     - 83.6 mV
     - VREF buffer phase margin of 45.8 degrees at ff_hot, below 55
   * - opamp_p input pair w=280
     - 70.9 mV
     - phase margin at ff_hot of 58.6 degrees for diffamp and 60.6 for the VREF buffer, and
       diffamp must be drawn again

The third trial was taken: the VREF buffer has an op-amp of its own, opamp_vref, with opamp_p's
circuit and a pair 1.5 times as wide (w = 210 um). On a copy of the tree at commit 3082e16, the
opcheck bench at sf_1v62_cold gave 57.4 mV for the tail units, and the loop bench gave pm_vref of
63.0 degrees at ff_hot, against 65.9 before. The supply gain at 1 MHz did not move (-39.41 dB
at ff_hot). diffamp keeps opamp_p and its layout. The crossings record names the run that
holds this fix at every crossing.
