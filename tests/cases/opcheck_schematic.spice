* hierarchical netlist for the switch and chopper classification of tickbridge.opcheck
.subckt chop VDD VSS INP INN CHOP IN1 IN2
XIN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XIP CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDN CHOPD CHOPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XDP CHOPD CHOPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNA INP CHOPB IN1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XPA INP CHOPD IN1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XNB INN CHOPB IN2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XPB INN CHOPD IN2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XNC INP CHOPD IN2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XPC INP CHOPB IN2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
XND INN CHOPD IN1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XPD INN CHOPB IN1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
.ends

* a line pulled to VSS in power-down drives a current source, which is no switch
.subckt amp VDD VSS IN OUT BIAS PD
XS BIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XT OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
XL OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
.ends

.subckt front VDD VSS INP INN PD CHOP OUT1 OUT2
xchop VDD VSS INP INN CHOP IN1 IN2 chop
xa1 VDD VSS IN1 OUT1 BIAS PD amp
xa2 VDD VSS IN2 OUT2 BIAS PD amp
.ends
