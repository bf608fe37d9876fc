Tick-Bridge supply current
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
save i(vipdd) v(out) v(vref)
tran 20n 20u
meas tran idd_amp avg i(vipdd) from=10u to=20u
let idd_ua = idd_amp*1e6
print idd_ua
.endc
.end
