Tick-Bridge power-down current, wake-up, and recovery from PD pulses amid CHOP and select changes
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* OUT - VREF = 0.5 V at gain 32 at every supply. the aggressor stays off, because at the -30 dB
* limit its ripple at OUT would reach 316 uVpp against a settling band of +-0.5 mV, and the supply
* rows judge it
.param imb={0.5/(32*vdd)}

* wake-up run: from the operating point in PD with the reference off, so every node starts at
* its leakage balance. PD falls at 3 us and the reference comes on with it
.param pd=1 tpd=3u iref=0 irefwake=10u
Iwake VDD IBIAS dc 0 pulse(0 {irefwake} {tpd} 1n 1n 1 2)

.control
save i(vipdd) v(out) v(vref)
tran 10n 28u
write powerdown_wake.raw i(vipdd) v(out) v(vref)

* PD held with the reference on
alterparam iref=10u
alterparam irefwake=0
alterparam tpd=1
reset
tran 10n 3u
write powerdown_reference.raw i(vipdd)

* two PD pulses of 1 us from normal operation. the first rises 0.5 us after CHOP rises and the
* select code moves from 01 to 10 inside it. the second rises 0.5 us after the code returns to
* 01 and CHOP falls inside it, so the run ends in the wake-up run's state
alterparam pd=0
alterparam tpd=2.5u
alterparam tpdw=1u
alterparam tpdper=23u
alterparam tchop=2u
alterparam tchopw=24u
alterparam tchopper=1
alterparam tsel1=3u
alterparam sel8_1=1
alterparam sel32_1=0
alterparam tsel2=25u
reset
tran 10n 48u
write powerdown_sequence.raw v(out) v(vref)
.endc
.end
