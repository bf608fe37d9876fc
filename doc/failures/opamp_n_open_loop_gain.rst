Input amplifier gain at ff_hot
==============================

The first opamp_n was a plain two-stage op-amp. Each input amplifier drives the string and the
difference amplifier in parallel, about 24 kOhm, and its open-loop gain fell to 58 to 65 dB at
ff_hot. That gave a gain error of 1.6 to 3.9 % at gain 32 against the 2 % limit (a block bench
of in1, in2 and gainnet with a 60 kOhm stand-in load, run outside the project bench set).

Cause: the load of about 24 kOhm on the second stage, which the uncascoded first stage could not
make up for at ff_hot.

Fix: nfet_01v8_lvt cascodes on the input pair and a pfet_01v8_lvt cascode on the output side of
the mirror. The diode side stays uncascoded, because a low-threshold PMOS leaves no room for one
at ff_hot, and the tail stays uncascoded for headroom at ss_cold. The gain bench now gives
0.80 % at ff_hot (``make bench`` at commit 813d561).
