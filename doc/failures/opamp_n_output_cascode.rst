Input amplifier output cascode at fs and 85 C
=============================================

At fs, 1.98 V and 85 C the pfet_01v8_lvt cascode XC4 on the output side of the opamp_n mirror
leaves saturation. opcheck gives -8.2 mV of Vds - Vdsat for in2 at OUT - VREF of +0.5 V and 2 mV
for in1 at -0.5 V, against the 50 mV that the headroom row asks (``make crossings`` at commit
a3b3f49 plus working-tree changes, crossing fs_1v98_hot). The same crossing gives the largest gain
error of any corner or crossing, 1.33 % at gain 32, and 1.67 % in the worst of 10 fixed-seed
mismatch samples (``signoff sim crossings/blocks.toml gain --corner fs_1v98_hot --samples 10`` at
commit 580d552 plus working-tree changes, before the diffamp layout landed).

Cause: XM4 and XC4 share the source-gate voltage of the second-stage device XM5. At this crossing
pfet_01v8_lvt has a threshold near 0.20 V, so XM5 needs only 0.32 V for its 25 uA, while the
strong-inversion diode XB2 still sets 0.53 V. XM4 gets 0.23 V and XC4 0.10 V against a Vdsat of
0.11 V (operating point of the opcheck deck with probes added, run by hand outside the project
bench set).

Fix: XM5 narrowed from w=60 to w=40, which raises its source-gate voltage, and XB2 and XB3
widened from w=6 and w=3 to w=8 and w=4, which moves the cascode gate up and keeps the ncascode
current. Four variants ran with ``signoff sim crossings/blocks.toml gain loop opcheck --corner
tt,ff_hot,fs_1v98_hot,ss_cold --samples 0`` on copies of commit a3b3f49 that differ only in
opamp_n (diffamp extracted):

.. list-table::
   :header-rows: 1

   * - variant
     - least Vds - Vdsat at fs_1v98_hot
     - gain error at ff_hot and fs_1v98_hot
     - common-mode phase margin at ff_hot, gain 32
   * - as drawn before (XM5 w=60, XB2 w=6)
     - -8.2 mV
     - 0.78 % and 1.33 %
     - 63.4 deg
   * - XB2 w=10.5, XB3 w=5.25
     - 54.0 mV
     - 0.94 % and 1.24 %
     - 63.9 deg
   * - XM5 w=40
     - 29.9 mV
     - 0.67 % and 0.86 %
     - 60.9 deg
   * - XM5 w=30
     - 60.8 mV
     - 0.63 % and 0.70 %
     - 58.6 deg
   * - XM5 w=40, XB2 w=8, XB3 w=4 (taken)
     - 65.2 mV
     - 0.74 % and 0.86 %
     - 61.0 deg

The variant taken meets the headroom row with the least loss of phase margin that does. Its
figures at the crossings are in the crossings record.
