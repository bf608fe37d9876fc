Tick-Bridge gain at 32 and 8
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
save v(out) v(vref) v(inp) v(inn)

* gain 32 from two imbalances of 5 mV either side
dc vsig -5m 5m 10m
let vo = v(out) - v(vref)
let vi = v(inp) - v(inn)
let gain32 = (vo[1] - vo[0]) / (vi[1] - vi[0])
let gain_error_pct = abs(gain32/32 - 1)*100
print gain32 gain_error_pct

* gain 8
alterparam sel32=0
reset
dc vsig -5m 5m 10m
let vo = v(out) - v(vref)
let vi = v(inp) - v(inn)
let gain8 = (vo[1] - vo[0]) / (vi[1] - vi[0])
let gain_error_8_pct = abs(gain8/8 - 1)*100
print gain8 gain_error_8_pct
.endc
.end
