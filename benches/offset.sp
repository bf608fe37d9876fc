Tick-Bridge input offset, balanced bridge
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
save v(out) v(vref) v(inp) v(inn)
op
let vos_in_mv = ((v(out) - v(vref))/32 - (v(inp) - v(inn)))*1e3
print vos_in_mv
.endc
.end
