Tick-Bridge difference amplifier alone in its own loop, Tian's method
.include ../spice/opamp_p.spice
.include ../spice/diffamp.spice

* supply through the lumped network of the front end's benches
Vsup VSUP 0 {vdd}
Rsup VSUP VSUPL 0.5
Lsup VSUPL VDD 1n
Cdec VDD 0 100p

* o1 and o2 at mid-supply through the closed-loop output impedance of in1 and in2, and ref
* through that of the vref buffer, each taken as a resistor of its magnitude at 6.4 MHz, the
* diffamp's unity-gain frequency in the front end's loop bench at tt. The magnitudes, 1.91 kOhm
* at O1 and 1.95 kOhm at VREF, come from a hand-run ngspice AC analysis of spice/tickbridge.spice
* with benches/fixture.spice at tt and gain 32, 1 A injected into O1 and then into VREF, on
* commit 580d552 plus working-tree changes. That deck is not kept.
Vo1 SO1 0 {vdd/2}
Ro1 SO1 INP 1.91k
Vo2 SO2 0 {vdd/2}
Ro2 SO2 INN 1.91k
Vvref SREF 0 {vdd/2}
Rvref SREF REF 1.95k

* bias current from the bias block's cascoded mirror
Iib IB 0 10u
Rib IB 0 10meg
Cib IB 0 50f

* the loop is broken between OUT and SENSE
.param vb=0 ib=0
xdut VDD 0 INP INN REF OUT SENSE IB diffamp
Vb OUT SENSE dc 0 ac {vb}
Ib 0 SENSE dc 0 ac {ib}

* adc switch closed and 2 pF
Vck CKD 0 {vdd}
Rck CKD CK 100
Rckb 0 CKB 100
XSWO1 OUT CK ADCO 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWO2 OUT CKB ADCO VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCO1 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCO2 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
op
print v(out)

alterparam vb=1
reset
ac dec 20 1k 1g
write diffamp_loop_v.raw v(out) v(sense) i(vb)

alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
write diffamp_loop_i.raw v(out) v(sense) i(vb)
.endc
.end
