Tick-Bridge mid-supply reference alone in its own loop, Tian's method
.include ../spice/vref.spice
.include ../spice/diffamp.spice

* supply through the lumped network of the front end's benches
Vsup VSUP 0 {vdd}
Rsup VSUP VSUPL 0.5
Lsup VSUPL VDD 1n
Cdec VDD 0 100p

* bias current: one unit of the bias block's mirror, sunk from IB_VREF. The front end's operating
* point gives 4.92 uA at tt and 4.85 to 4.96 uA over the four corners, from a hand-run ngspice .op
* of spice/tickbridge.spice with benches/fixture.spice and an ammeter in IB_VREF, on commit 4f4803c
* plus working-tree changes. That deck is not kept.
Iib IB 0 5u
Rib IB 0 10meg
Cib IB 0 50f

Vpd PDD 0 0
Rpd PDD PD 1k

* the loop is broken between OUT and SENSE
.param vb=0 ib=0
xdut VDD 0 IB OUT SENSE PD vref
Vb OUT SENSE dc 0 ac {vb}
Ib 0 SENSE dc 0 ac {ib}

* adc switch closed and 2 pF
Vck CKD 0 {vdd}
Rck CKD CK 100
Rckb 0 CKB 100
XSWR1 OUT CK ADCR 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWR2 OUT CKB ADCR VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCR1 ADCR 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCR2 ADCR 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* REF branch: diffamp itself from its schematic, wired as in tickbridge, so that OUT carries the
* branch's DC load, the poly capacitance of its segments and the gate of its pair exactly as in the
* front end, where a passive copy would have to estimate that gate. The load is 6.06 uA at tt (this
* deck's operating point with an ammeter added, on commit 4f4803c plus working-tree changes).
* O1 and O2 sit at mid-supply through the 1.91 kOhm output resistance of in1 and in2 that the
* diffamp loop bench uses.
Vo1 SO1 0 {vdd/2}
Ro1 SO1 O1 1.91k
Vo2 SO2 0 {vdd/2}
Ro2 SO2 O2 1.91k
Iibd IBD 0 10u
Ribd IBD 0 10meg
Cibd IBD 0 50f
xdiff VDD 0 O1 O2 OUT DOUT DOUT IBD diffamp

.control
op
print v(out)

alterparam vb=1
reset
ac dec 20 1k 1g
write vref_loop_v.raw v(out) v(sense) i(vb)

alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
write vref_loop_i.raw v(out) v(sense) i(vb)
.endc
.end
