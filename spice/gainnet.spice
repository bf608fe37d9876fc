.subckt gainnet VDD VSS O1 O2 FB1 FB2 SEL8 SEL32

* string of 64 equal segments, 1.25 kohm each, one drawn unit throughout
* the two middle segments set the gain-32 ratio. the kit's mismatch terms give a 5.73 x 21.3
* segment 0.31 % sigma (body 0.0355/sqrt(w l), head 0.0761/sqrt((w + 0.525) contact rows)),
* so 0.22 % for the pair and for the gain. the 2.85 x 9.7 unit gave 0.63 % and 0.45 %.
* the segment lines are typed out by tools/gainnet_string.py
XR1 O1 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR2 t1 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR3 t2 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR4 t3 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR5 t4 t5 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR6 t5 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR7 t6 t7 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR8 t7 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR9 t8 t9 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR10 t9 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR11 t10 t11 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR12 t11 t12 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR13 t12 t13 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR14 t13 t14 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR15 t14 t15 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR16 t15 t16 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR17 t16 t17 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR18 t17 t18 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR19 t18 t19 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR20 t19 t20 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR21 t20 t21 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR22 t21 t22 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR23 t22 t23 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR24 t23 t24 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR25 t24 t25 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR26 t25 t26 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR27 t26 t27 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR28 t27 A8 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3

* middle eight, taps A8 A32 B32 B8
XR29 A8 t29 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR30 t29 t30 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR31 t30 A32 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR32 A32 t32 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR33 t32 B32 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR34 B32 t34 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR35 t34 t35 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR36 t35 B8 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3

XR37 B8 t37 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR38 t37 t38 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR39 t38 t39 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR40 t39 t40 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR41 t40 t41 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR42 t41 t42 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR43 t42 t43 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR44 t43 t44 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR45 t44 t45 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR46 t45 t46 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR47 t46 t47 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR48 t47 t48 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR49 t48 t49 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR50 t49 t50 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR51 t50 t51 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR52 t51 t52 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR53 t52 t53 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR54 t53 t54 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR55 t54 t55 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR56 t55 t56 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR57 t56 t57 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR58 t57 t58 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR59 t58 t59 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR60 t59 t60 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR61 t60 t61 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR62 t61 t62 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR63 t62 t63 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XR64 t63 O2 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3

* gain-32 gates
* lvt pair, below 1 kohm at mid-supply with 1.62 V drive
XNA32 A32 on32 FB1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA32 A32 off32 FB1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB32 B32 on32 FB2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB32 B32 off32 FB2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gain-8 gates
* same as the gain-32 gates
XNA8 A8 off32 FB1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA8 A8 on32 FB1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB8 B8 off32 FB2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB8 B8 on32 FB2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* select decode
* SEL32 takes priority: the gain-32 gates close on SEL32 high, the gain-8 gates on SEL32 low,
* so code 11 gives 32, no code opens the loop and SEL8 is not decoded
* small logic, long channel against leakage at ff_hot
XD1N off32 SEL32 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P off32 SEL32 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2N on32 off32 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P on32 off32 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed-forward capacitors
* 5 pF, above the op-amp input plus the tap share of the string. cap_mim_m3_1 is limited to
* 30 um a side, so each 50 x 50 capacitor is drawn as four units of the same area and perimeter
* capacitance (5.038 pF at 2 fF/um2 and 0.19 fF/um), in two facing pairs
XCF1A FB1 O1 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF1B FB1 O1 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF1C FB1 O1 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF1D FB1 O1 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF2A FB2 O2 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF2B FB2 O2 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF2C FB2 O2 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
XCF2D FB2 O2 sky130_fd_pr__cap_mim_m3_1 w=24.905 l=24.905
.ends
