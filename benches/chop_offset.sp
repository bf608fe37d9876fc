Tick-Bridge chopped residual offset at zero input, aggressor on, chop and adc locked to the ripple
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* adc at 1 MHz, holding for 200 ns from 0.5 us past each microsecond, between the aggressor's
* edges. CHOP rises once at 10 us, so D0 (9.5 us) and D1 (30.5 us) are 21 ripple periods apart
.param ripple=10m imb=0 ck0=1 cktd=0.5u ckpw=200n ckper=1u tchop=10u tchopw=1 tchopper=2

* gear integration, because the trapezoidal rule rang after the adc's switch edges and put more
* in the residual at ff_hot than in the held run. with it, steps of 5 ns at most and the default
* tolerances, which tighter ones moved by far less than 0.1 uV, resolve the residual
.options method=gear reltol=1e-3 vntol=1u abstol=1p

.control
save v(adco) v(adcr) v(ck) v(chop) v(vdd)
tran 5n 31u
write chop_offset.raw v(adco) v(adcr) v(ck) v(chop) v(vdd)

alterparam tchop=1
reset
tran 5n 31u
write chop_offset_held.raw v(adco) v(adcr) v(ck) v(chop) v(vdd)
.endc
.end
