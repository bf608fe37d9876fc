Tick-Bridge main function: gain 32 from adc samples of two bridge imbalances, 10 mVpp supply aggressor on
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 OUT VREF tickbridge
* adc clock 500 kHz: track for 1 us, hold from 1 us on for 1 us
.param ripple=10m ck0=1 cktd=1u ckpw=1u ckper=2u imb=-0.004

.control
save v(adco) v(adcr) v(inp) v(inn) v(out) v(vref) v(vdd)
tran 2n 20u
write main_low.raw v(adco) v(adcr) v(inp) v(inn) v(out) v(vref) v(vdd)

alterparam imb=0.004
reset
tran 2n 20u
write main_high.raw v(adco) v(adcr) v(inp) v(inn) v(out) v(vref) v(vdd)
.endc
.end
