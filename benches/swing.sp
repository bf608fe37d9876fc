Tick-Bridge output swing and gain nonlinearity at gain 32
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
save v(out) v(vref) v(inp) v(inn)
dc vsig -40m 40m 0.5m
write gain32_sweep.raw v(out) v(vref) v(inp) v(inn)
.endc
.end
