.subckt opamp_p VDD VSS INP INN OUT IB

* mirror units, 5 uA each at IB = 10 uA
* repeated, not m=, so that each unit draws its own mismatch
* bias diode, two units
XM5A IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM5B IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail, six units, wide for a low vdsat at mid-supply input and ss_cold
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

* input pair, weak inversion, l trades gain against tail headroom
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=1.25 ad=40.6 as=40.6 pd=280.6 ps=280.6
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=1.25 ad=40.6 as=40.6 pd=280.6 ps=280.6

* mirror load, lvt to keep the pair saturated at ff and 1.62 V
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* second stage, two units of the mirror's current density for zero systematic offset
XM7A OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM7B OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
* X is left to leakage in PD, since XM7A and XM7B reach VDD only through XM8A to XM8J, which
* PD turns off

* miller compensation
* rz well above 1/gm7 puts a left-half-plane zero near the output pole at IB = 5 uA
XR1 X Z VSS sky130_fd_pr__res_high_po w=1.41 l=31.36
* 1.35 pF, about 23 MHz GBW at ff_hot with IB = 10 uA. it rejects VREF's ripple at 1 MHz,
* the largest supply path, and leaves diffamp 60 deg of phase margin there
XC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=25.85 l=25.85
.ends
