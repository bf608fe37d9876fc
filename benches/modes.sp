Tick-Bridge power-up with the select pins at 00, then 01, 11 and 10
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 OUT VREF tickbridge
.param powerup=1 tramp=5u imb=0.002
.param sel8=0 sel32=0 tsel1=40u sel8_1=0 sel32_1=1 tsel2=65u sel8_2=1 sel32_2=1 tsel3=90u sel8_3=1 sel32_3=0

.control
save v(out) v(vref) v(vdd) v(sel8) v(sel32)
tran 10n 115u
write modes.raw v(out) v(vref) v(vdd) v(sel8) v(sel32)
.endc
.end
