Dummies in the headroom row
===========================

In the first sign-off run with every cell drawn (`signoff run signoff/tickbridge.toml` at commit
74e77b1) the headroom row read -46.6 mV at ss_hot and missed its 50 mV at every corner. The device
named was one of the extracted bias cell's, with its drain, gate and source all on VSS.

Cause: the mirror row of the bias cell ends in a dummy unit at each side, and the extraction keeps
them as transistors. A dummy has no Vds, so its Vds - Vdsat is negative, and opcheck counted it like
any other device. The schematics hold no dummies.

Fix: opcheck leaves out every transistor whose drain and source are one net and marks it as a dummy
in its table. The row then reads 66.8 mV worst (fs_1v98_hot) in `signoff sim signoff/tickbridge.toml
opcheck --corner ss_hot,fs_1v98_hot` at commit 74e77b1 plus the change to opcheck.
