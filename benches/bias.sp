Tick-Bridge bias block alone, each output into the load it drives in the front end
.include ../spice/bias.spice

Vsup VDD 0 {vdd}
Vcell VDD VDD_CELL 0

* soc reference as the front end's fixture feeds it
Iref VDD IBIAS 10u
Rref VDD IBIAS 10meg
Cref VDD IBIAS 50f

.param pd=0
Vpd PD 0 {pd*vdd}

xdut VDD_CELL 0 IBIAS PD VBN_IN IB_DIFF IB_VREF bias

* diffamp's op-amp: bias diode of opamp_p
Vdiff DIFF_DIODE IB_DIFF 0
XD1 DIFF_DIODE DIFF_DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD2 DIFF_DIODE DIFF_DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* vref buffer: bias diode of opamp_vref
Vvref VREF_DIODE IB_VREF 0
XV1 VREF_DIODE VREF_DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XV2 VREF_DIODE VREF_DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* one tail unit of opamp_n. its drain feeds a replica of that op-amp's input pair at the pair's
* current density (17.5 uA in 200 um there, 5 uA in 57.14 um here) with its gate at the bridge's
* common mode, so the drain sits at the tail's voltage at every corner
Vtail TAIL TAIL_DRAIN 0
XT1 TAIL_DRAIN VBN_IN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vcm CM 0 {vdd/2}
XPAIR VDD CM TAIL 0 sky130_fd_pr__nfet_01v8_lvt w=57.14 l=5 ad=16.57 as=16.57 pd=114.86 ps=114.86

.control
op
let ib_diff_ua = i(vdiff)*1e6
let ib_vref_ua = i(vvref)*1e6
let tail_unit_ua = i(vtail)*1e6
let ib_diff_error_pct = (ib_diff_ua/10 - 1)*100
let ib_vref_error_pct = (ib_vref_ua/5 - 1)*100
let tail_unit_error_pct = (tail_unit_ua/5 - 1)*100
let tail_v = v(tail)
let vbn_in_v = v(vbn_in)
let idd_ua = i(vcell)*1e6
print ib_diff_ua ib_vref_ua tail_unit_ua
print ib_diff_error_pct ib_vref_error_pct tail_unit_error_pct
print tail_v vbn_in_v idd_ua

* power-down, reference left on
alterparam pd=1
reset
op
let pd_idd_na = i(vcell)*1e9
let pd_vbn_in_mv = v(vbn_in)*1e3
print pd_idd_na pd_vbn_in_mv
.endc
.end
