Recovery after a select change at one output level
==================================================

The recovery after power-up and select changes was documented as 5.2 to 7.0 us over the corners,
with no output level. The modes bench that made the figure runs with a bridge imbalance of 0.002
of VDD, so OUT - VREF moves only between 0.026 V at gain 8 and 0.104 V at gain 32 at 1.62 V.
With the bridge balanced and a clean source in series with INP setting OUT - VREF to 0.5 V at gain 32, the
change from gain 8 to gain 32 took 9.19 us at ss_hot against the 7.02 us documented there
(``signoff run signoff/tickbridge.toml`` at commit b47af0a). A SoC that waits the documented time
after a gain change with a full-scale signal samples OUT - VREF before it is within 0.1 % of
0.5 V.

Cause: the recovery is timed into a fixed band of 0.5 mV, so it grows with the step of OUT - VREF,
which is three quarters of its value at gain 32. The bench timed a step of 0.078 V, and the
documents left out its condition. The circuit is not at fault, and the project's limit of 15 us
holds at full scale.

Fix: the modes bench runs two more transients with the bridge balanced and OUT - VREF at +0.5 and
-0.5 V at gain 32, SEL32 rising at 5 us and falling at 30 us, and prints the worst of the four
changes as recover_full_scale_us. It is held by a row of the project's own at 15 us at every
corner (mode_recovery_full_scale). The README and the datasheet give both recoveries with their
output levels and tell the SoC to wait the figure at full scale after a change of gain.
