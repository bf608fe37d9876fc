* supply: 10 mVpp aggressor with 5 ns edges, power-up ramp, lumped network to the pin
.param ripple=0 fripple=1e6 acsup=0 powerup=0 tramp=5u
Vpu VSUPR 0 dc 0 pwl(0 {-vdd*powerup} {tramp} 0)
Vsup VSUP VSUPR dc {vdd} ac {acsup} pulse({vdd-ripple/2} {vdd+ripple/2} {0.25/fripple} 5n 5n {0.5/fripple-5n} {1/fripple})
Rsup VSUP VSUPL 0.5
Lsup VSUPL VDD 1n
Cdec VDD 0 100p

* ammeters of the ip's own current, so the bridge stays out of it; acgnd bounces its ground pin
.param acgnd=0
Vipdd VDD VDD_IP 0
Vipss VSS_IP 0 dc 0 ac {acgnd}

* bridge of 1 kohm arms from the pin; imb unbalances it, vsig and vcm are test sources in it
.param imb=0 vsig=0 acsig=0 vstep=0 tstep=1 vcm=0
Rb1 VDD BRP {1k*(1-imb)}
Rb2 BRP BRB {1k*(1+imb)}
Rb3 VDD INN {1k*(1+imb)}
Rb4 INN BRB {1k*(1-imb)}
Vsig INP BRP dc {vsig} ac {acsig} pulse({vsig} {vsig+vstep} {tstep} 1n 1n 1 2)
Vcm BRB 0 dc 0 ac {2*accm} pulse(0 {2*vcm} {tcm} 1n 1n {tcmw} 2)
.param tcm=1 tcmw=1 accm=0

* soc reference, 10 uA with its source impedance to its own rail, iref=0 turns it off
.param iref=10u
Iref VDD IBIAS {iref}
Rref VDD IBIAS 10meg
Cref VDD IBIAS 50f

* adc sampling switches and 2 pF on OUT and VREF, clock through 100 ohm with 1 ns edges
.param ck0=1 cktd=1 ckpw=1u ckper=2u
Vck CKD 0 pulse({ck0*vdd} {(1-ck0)*vdd} {cktd} 1n 1n {ckpw} {ckper})
Vckb CKBD 0 pulse({(1-ck0)*vdd} {ck0*vdd} {cktd} 1n 1n {ckpw} {ckper})
Rck CKD CK 100
Rckb CKBD CKB 100
XSWO1 OUT CK ADCO 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWO2 OUT CKB ADCO VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCO1 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCO2 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XSWR1 VREF CK ADCR 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWR2 VREF CKB ADCR VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCR1 ADCR 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCR2 ADCR 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* select pins through 1 kohm, four phases with 1 ns edges (one phase unless a bench moves tsel1..3)
.param sel8=0 sel32=1 tsel1=1 tsel2=2 tsel3=3
.param sel8_1={sel8} sel8_2={sel8} sel8_3={sel8} sel32_1={sel32} sel32_2={sel32} sel32_3={sel32}
Vsel8 S8D 0 pwl(0 {sel8*vdd} {tsel1} {sel8*vdd} {tsel1+1n} {sel8_1*vdd} {tsel2} {sel8_1*vdd} {tsel2+1n} {sel8_2*vdd} {tsel3} {sel8_2*vdd} {tsel3+1n} {sel8_3*vdd})
Vsel32 S32D 0 pwl(0 {sel32*vdd} {tsel1} {sel32*vdd} {tsel1+1n} {sel32_1*vdd} {tsel2} {sel32_1*vdd} {tsel2+1n} {sel32_2*vdd} {tsel3} {sel32_2*vdd} {tsel3+1n} {sel32_3*vdd})
Rsel8 S8D SEL8 1k
Rsel32 S32D SEL32 1k

* power-down and chop pins through 1 kohm with 1 ns edges: each sits at its level (pd, chop) and
* leaves it at tpd (tchop) for a width tpdw (tchopw), every tpdper (tchopper)
.param pd=0 tpd=1 tpdw=1 tpdper=2 chop=0 tchop=1 tchopw=1 tchopper=2
Vpd PDD 0 pulse({pd*vdd} {(1-pd)*vdd} {tpd} 1n 1n {tpdw} {tpdper})
Vchop CHD 0 pulse({chop*vdd} {(1-chop)*vdd} {tchop} 1n 1n {tchopw} {tchopper})
Rpd PDD PD 1k
Rchop CHD CHOP 1k
