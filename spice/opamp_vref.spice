.subckt opamp_vref VDD VSS INP INN OUT IB

* the VREF buffer's op-amp, opamp_p's circuit with a wider pair, since its input sits at VDD/2
* and not at the third of it that diffamp's shunts give, and the tail needs the room at sf and
* -40 C

* mirror units, 5 uA each at IB = 10 uA, repeated so that each unit draws its own mismatch
* bias diode, two units
XM5A IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM5B IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail, six units
XM6A TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6B TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6C TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6D TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6E TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6F TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* second-stage source, ten units
XM8A OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8B OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8C OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8D OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8E OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8F OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8G OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8H OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8I OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8J OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair, weak inversion
* 1.5 times opamp_p's width lowers the source-gate voltage by about 10 mV, which the tail keeps
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=1.25 ad=60.9 as=60.9 pd=420.58 ps=420.58
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=1.25 ad=60.9 as=60.9 pd=420.58 ps=420.58

* mirror load
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* second stage, two units of the mirror's current density
XM7A OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM7B OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
* X is left to leakage in PD, since XM7A and XM7B reach VDD only through XM8A to XM8J, which
* PD turns off

* miller compensation
* 1.8 pF, about 20 MHz GBW at ff_hot. the wider pair adds gate-drain capacitance at X, which
* costs about 3 degrees there
XR1 X Z VSS sky130_fd_pr__res_high_po w=1.41 l=31.36
XC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
.ends
