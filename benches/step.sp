Tick-Bridge 0.5 V output step and 10 mV common-mode step at gain 32, adc switch in hold
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge
.param ck0=0 vsig={-0.25/32} vstep={0.5/32} tstep=2u vcm=10m tcm=1

.control
save v(out) v(vref) v(inp) v(inn)
tran 5n 20u
write step_diff.raw v(out) v(vref) v(inp) v(inn)

alterparam vstep=0
alterparam tcm=2u
reset
tran 5n 20u
write step_cm.raw v(out) v(vref) v(inp) v(inn)
.endc
.end
