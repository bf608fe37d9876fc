Tick-Bridge power-up with the select pins at 00, then 01, 11 and 10, select changes at full scale, and the gain at each code
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge
.param powerup=1 tramp=5u imb=0.002
.param sel8=0 sel32=0 tsel1=40u sel8_1=0 sel32_1=1 tsel2=65u sel8_2=1 sel32_2=1 tsel3=90u sel8_3=1 sel32_3=0

.control
save v(out) v(vref) v(vdd) v(sel8) v(sel32) v(inp) v(inn)
tran 10n 115u
write modes.raw v(out) v(vref) v(vdd) v(sel8) v(sel32)

* select changes at full scale: bridge balanced, a clean source in series with INP sets OUT - VREF
* to +0.5 V and then -0.5 V at gain 32, and SEL32 rises at 5 us and falls at 30 us. the imbalance
* above moves OUT - VREF by 0.1 to 0.13 V at gain 32, and the recovery grows with the step
alterparam powerup=0
alterparam imb=0
alterparam vsig=15.625m
alterparam tsel1=5u
alterparam tsel2=30u
alterparam tsel3=60u
alterparam sel8_2=0
alterparam sel32_2=0
alterparam sel8_3=0
alterparam sel32_3=0
reset
tran 10n 55u
write modes_full_high.raw v(out) v(vref)

alterparam vsig=-15.625m
reset
tran 10n 55u
write modes_full_low.raw v(out) v(vref)

* gain at each code (SEL8 first), from inputs 5 mV either side of the bridge imbalance
alterparam imb=0.002
alterparam vsig=0
alterparam sel8=0
alterparam sel32=0
reset
dc vsig -5m 5m 10m
let gain_code00 = (v(out)[1] - v(vref)[1] - v(out)[0] + v(vref)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let gain_error_code00_pct = abs(gain_code00/8 - 1)*100
print gain_code00 gain_error_code00_pct

alterparam sel32=1
reset
dc vsig -5m 5m 10m
let gain_code01 = (v(out)[1] - v(vref)[1] - v(out)[0] + v(vref)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let gain_error_code01_pct = abs(gain_code01/32 - 1)*100
print gain_code01 gain_error_code01_pct

alterparam sel8=1
alterparam sel32=0
reset
dc vsig -5m 5m 10m
let gain_code10 = (v(out)[1] - v(vref)[1] - v(out)[0] + v(vref)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let gain_error_code10_pct = abs(gain_code10/8 - 1)*100
print gain_code10 gain_error_code10_pct

alterparam sel32=1
reset
dc vsig -5m 5m 10m
let gain_code11 = (v(out)[1] - v(vref)[1] - v(out)[0] + v(vref)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let gain_error_code11_pct = abs(gain_code11/32 - 1)*100
print gain_code11 gain_error_code11_pct
.endc
.end
