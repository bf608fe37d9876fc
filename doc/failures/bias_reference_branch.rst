Bias reference branch at ss_cold
================================

The PMOS reference branch of the bias block was first sized with pfet_01v8. At ss_cold its
diode needs 1.36 V of gate-source voltage for 5 uA, which leaves 0.26 V at 1.62 V for the NMOS
unit below it (an operating point of the diode alone at ss_cold, run outside the project
bench set).

Cause: pfet_01v8 has a threshold near 1.17 V at ss_cold in the kit's models.

Fix: pfet_01v8_lvt for the reference diode and its mirror, as in the op-amp loads.
