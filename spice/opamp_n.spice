.subckt opamp_n VDD VSS INP INN OUT VBN PD

* tail, four units on the shared bias line
* unit of the bias block, 5 uA each
XT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* weak inversion, 500 um2 each for 1/f noise
XM1 drain1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
XM2 drain2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58

* pair cascodes
* the pair and the output side of the load are cascoded because the stage drives about
* 24 kohm (string and difference amplifier). without them the gain at ff_hot is near 65 dB.
* wide and short, 0.1 V or more left for the pair at ss_cold
XC1 stage1 ncascode drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2 mirror ncascode drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* the diode side has no cascode, since a low-threshold pfet leaves no room for one at ff_hot.
* the systematic offset this leaves is the same in in1 and in2.
* low vdsat under the output cascode, 150 um2 against 1/f noise
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
XM4 load4 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
* weak inversion, fits between load4 and the second-stage gate at ff_hot
XC4 stage1 pcascode load4 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascode bias
* one unit, 5 uA
XB1 pcascode VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* strong inversion, sets about 0.2 V across XM4 and leaves XC4 its vdsat at fs, 1.98 V, 85 C
XB2 pcascode pcascode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half of XB2, 2.5 uA
XB3 ncascode pcascode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the nmos cascode bias is a diode on the tail node, so it follows the input common mode.
* its 2.5 uA returns through the tail and leaves 8.75 uA in each side of the pair.
* long, about 0.2 V above the cascode gate-source voltage
XB4 ncascode ncascode tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* moderate inversion, gate-source voltage above the load and cascode drops at ff_hot and fs.
* narrower loses common-mode phase margin at ff_hot.
XM5 OUT stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sink, six units of 5 uA
XS1 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS5 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS6 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller compensation
* about 4.9 kohm, zero placed for the unity-gain common-mode loop
XRZ stage1 miller VSS sky130_fd_pr__res_high_po w=1.41 l=20
* 3.5 pF, GBW near 5 MHz. cap_mim_m3_1 is limited to 30 um a side, so the 42 x 42 capacitor is
* drawn as two units of the same area and perimeter capacitance (3.559 pF at 2 fF/um2 and 0.19 fF/um)
XCC1 miller OUT sky130_fd_pr__cap_mim_m3_1 w=29.64 l=29.64
XCC2 miller OUT sky130_fd_pr__cap_mim_m3_1 w=29.64 l=29.64

* power-down
* stage1 gates XM5, whose current would flow into the difference amplifier's resistors, and
* only leakage moves it in PD, so it is held at VDD. minimum switch, since it only holds the
* node. long inverter against the leakage of its pmos, which is off in PD
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDU stage1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
