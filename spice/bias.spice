.subckt bias VDD VSS IBIAS PD VBN_IN IB_DIFF IB_VREF
* reference input, two units for the 10 uA of IBIAS
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* shared tail line of in1 and in2, filtered near 400 kHz against reference noise and ripple
* drawn as six segments in one row, 24 um each so that with their five extra heads they keep
* the 34 kohm of a single 150 um strip
XR1A IBIAS R1A VSS sky130_fd_pr__res_high_po w=1.41 l=24
XR1B R1A R1B VSS sky130_fd_pr__res_high_po w=1.41 l=24
XR1C R1B R1C VSS sky130_fd_pr__res_high_po w=1.41 l=24
XR1D R1C R1D VSS sky130_fd_pr__res_high_po w=1.41 l=24
XR1E R1D R1E VSS sky130_fd_pr__res_high_po w=1.41 l=24
XR1F R1E VBN_IN VSS sky130_fd_pr__res_high_po w=1.41 l=24
XC1 VBN_IN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 VBN_IN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* pmos reference branch, one unit sunk
XM3 PREF VBN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt, since pfet_01v8 needs 1.36 V at ss_cold
XM4 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3 VDD PREF sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* cascode gate, eighth-width diode for about two overdrives above VBN_IN
XM5 VCN PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC4 VCN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* diffamp op-amp reference, two units cascoded
XM7 ND1 VBN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8 ND1 VBN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9 IB_DIFF VCN ND1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vref buffer reference, one unit cascoded
XM10 NV1 VBN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM11 IB_VREF VCN NV1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down: nmos lines to VSS, pmos lines to VDD, so that every current source of the op-amps
* has zero gate drive. regular threshold for low leakage in normal operation
* long inverter, since its pmos is off in PD and its leakage counts there
XP1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 VBN_IN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 PREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 IB_DIFF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 IB_VREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
