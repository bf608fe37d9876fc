.subckt opamp_p VDD VSS INP INN OUT IB

* bias diode, two units, 5 uA a unit at IB = 10 uA
XM5 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail, six units, wide for a low vdsat at mid-supply input and ss_cold
XM6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
* second-stage source, ten units
XM8 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=10 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair, weak inversion, l trades gain against tail headroom
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=1.25 ad=40.6 as=40.6 pd=280.6 ps=280.6
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=1.25 ad=40.6 as=40.6 pd=280.6 ps=280.6

* mirror load, lvt to keep the pair saturated at ff and 1.62 V
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* second stage, mirror current density for zero systematic offset
XM7 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=2 m=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* miller compensation
* rz well above 1/gm7 puts a left-half-plane zero near the output pole at IB = 5 uA
XR1 X Z VSS sky130_fd_pr__res_high_po w=1.41 l=31.36
* 1.8 pF for 20 MHz GBW at ff_hot with IB = 10 uA
XC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* wire estimate
CwX X VSS 10f
* wire estimate
CwTAIL TAIL VSS 10f
* wire estimate
CwIB IB VSS 20f
.ends
