Input amplifiers drawing current in power-down
==============================================

With PD raised from normal operation and the reference turned off at the same instant, the IP
still drew 18.4 uA from VDD at tt 40 us later, 18.7 uA at ff_hot and 8.1 uA at fs_1v98_hot,
against the 100 nA and 2 uA that the power-down rows allow. The operating point of the same
circuit in PD gives 2.8 nA at tt, so the transient had not reached it. These figures come from a
probe deck run with ``signoff sim signoff/tickbridge.toml --schematic`` in place of the
powerdown bench, at commit 9e6ccba plus working-tree changes (the reference on until PD rose,
the current averaged from 40 to 41 us).

Cause: the first-stage output stage1 of opamp_n gates the second-stage pfet XM5. In PD the
tail and the sinks are off, so only leakage moves stage1, and it kept about its normal-mode
value (1.28 V at tt, 40 us after PD rose). XM5 stayed on, and its current flowed from O1 and O2
into the difference amplifier's resistors to VSS, which hold no switch.

Fix: opamp_n has a PD pin, and a minimum pfet XPDU holds stage1 at VDD in PD, driven by a local
inverter. The same probe then gave 5.2 nA at tt, 0.90 uA at ff_hot and 1.67 uA at fs_1v98_hot.
The inverter's pfet is off in PD, and at l = 0.15 its leakage showed in the powerdown bench, as
did that of the bias block's own PD inverter. Both were lengthened:

.. list-table::
   :header-rows: 1

   * - variant (powerdown bench, diffamp extracted)
     - pd_current_na at ff_hot
     - pd_current_na at fs_1v98_hot
   * - opamp_n inverter w=0.5 and w=1, l=0.15
     - 890.9
     - 1655
   * - opamp_n inverter l=0.5
     - 787.8
     - 1598
   * - and the bias inverter l=0.5, w=1 (taken, commit f742d31)
     - 693.8
     - 1561

The first two rows ran on commit 9e6ccba plus working-tree changes. The wake-up time and the
recovery time did not move between the three (7.66 and 7.49 us at ff_hot).

X of opamp_p and opamp_vref, which gates their NMOS second stage, also settles only by leakage
in PD (0.31 V at fs_1v98_hot from the operating point in PD). It is left so, because XM7A and
XM7B reach VDD only through XM8A to XM8J, which PD turns off. A trial pull-down of X in
opamp_vref changed the operating-point current in PD by under 1 % (1.655 to 1.663 uA at
fs_1v98_hot, probe deck, commit 9e6ccba plus working-tree changes) and is not applied.
