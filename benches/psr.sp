Tick-Bridge supply, ground and common-mode transfer at gain 32
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* diffamp op-amp alone as a follower at its working common mode, for its cmrr
.param vcmop=0.6 accmop=0
Vcmop CMI 0 dc {vcmop} ac {accmop}
Icmop CMIB 0 10u
xcmop VDD_IP VSS_IP CMI CMO CMO CMIB opamp_p
Ccmop CMO 0 2p

.control
save v(out) v(vref) v(vdd) v(vss_ip) v(inp) v(inn) v(xdut.o1) v(xdut.o2) v(cmi) v(cmo) v(brb) v(adco) v(adcr)
+ v(xdut.out_i) v(xdut.vref_i)

* ripple on the vdd pin, bridge balanced, then OUT - VREF at +0.5 and -0.5 V from a clean
* source in series with INP, since an unbalanced bridge moves its true signal with VDD
alterparam acsup=1
reset
ac dec 20 100 100meg
write psr_supply.raw v(out) v(vref) v(vdd) v(xdut.o1) v(xdut.o2) v(inp) v(inn) v(adco) v(adcr) v(xdut.out_i) v(xdut.vref_i)

alterparam vsig=15.625m
reset
ac dec 20 100 100meg
write psr_supply_high.raw v(out) v(vref) v(vdd) v(adco) v(adcr)

alterparam vsig=-15.625m
reset
ac dec 20 100 100meg
write psr_supply_low.raw v(out) v(vref) v(vdd) v(adco) v(adcr)

* ground bounce at the ip's vss pin
alterparam vsig=0
alterparam acsup=0
alterparam acgnd=1
reset
ac dec 20 100 100meg
write psr_ground.raw v(out) v(vref) v(vss_ip)

* input common mode
alterparam acgnd=0
alterparam accm=1
reset
ac dec 20 100 100meg
write psr_common.raw v(out) v(vref) v(inp) v(inn) v(xdut.o1) v(xdut.o2)

* differential signal
alterparam accm=0
alterparam acsig=1
reset
ac dec 20 100 100meg
write psr_signal.raw v(out) v(vref) v(inp) v(inn)

* op-amp common-mode error
alterparam acsig=0
alterparam accmop=1
reset
ac dec 20 100 100meg
write psr_opamp.raw v(cmi) v(cmo)
.endc
.end
