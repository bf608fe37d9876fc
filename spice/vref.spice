.include opamp_vref.spice

.subckt vref VDD VSS IB VREF SENSE PD

* divider, 400k a side in four 100k segments, narrow since it only sets VREF
* opened at its VDD end in power-down. regular threshold against leakage, about 1 kohm at
* ss_cold, 0.25 % of a leg, which moves OUT and VREF together
XPD VDD PD TOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 TOP R1 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR4 R3 MID VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR5 MID R5 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.69 l=211.21
XR8 R7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=211.21

* filter, 8 x 1 pF for a pole near 100 kHz, cells under the 30 um mim limit
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* unity-gain buffer, fed back through its own sense pin
XOP VDD VSS MID SENSE VREF IB opamp_vref
.ends
