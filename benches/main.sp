Tick-Bridge main function: gain 32 and 1 MHz supply gain from adc samples, 10 mVpp supply aggressor on
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* adc clock 200/21 MHz: 200 samples span exactly 21 ripple periods and see 200 ripple phases.
* the ripple's harmonics 3 to 197 land on other bins, and 199 and 201, the first to fall on
* the 1 MHz bin, sit beside the null that the 5 ns edges put at 200 MHz.
* track 53 ns, hold 50 ns from each falling edge, the first at 4 us
.param ripple=10m ck0=1 cktd=4u ckpw=50n ckper=105n imb=-0.004

.control
save v(adco) v(adcr) v(ck) v(inp) v(inn) v(vdd)
tran 2n 25.1u
write main_low.raw v(adco) v(adcr) v(ck) v(inp) v(inn) v(vdd)

alterparam imb=0.004
reset
tran 2n 25.1u
write main_high.raw v(adco) v(adcr) v(ck) v(inp) v(inn) v(vdd)
.endc
.end
