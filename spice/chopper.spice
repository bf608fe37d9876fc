.subckt chopper VDD VSS INP INN CHOP IN1 IN2

* phases, both from inverters so that they cross near mid-supply together
XI1N CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1P CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2N CHOPD CHOPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P CHOPD CHOPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* straight gates, closed while CHOP is low
* 40 um each side for about 270 ohm at ss_cold, where the pmos is nearly off at mid-supply and
* the nmos carries the gate. their difference turns the bridge's common-mode ripple into a
* differential input through each pair's gate capacitance, so they are kept well below 1 kohm.
XNA INP CHOPB IN1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA INP CHOPD IN1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNB INN CHOPB IN2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPB INN CHOPD IN2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* crossed gates, closed while CHOP is high
XNC INP CHOPD IN2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPC INP CHOPB IN2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XND INN CHOPD IN1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPD INN CHOPB IN1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
