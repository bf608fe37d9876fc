* the same netlist as opcheck_schematic.spice with front flat, as Magic extracts a drawn cell:
* devices numbered, fingers apart, drain and source in either order, nets joined by underscores,
* and a dummy at the end of a row
.subckt front VDD VSS INP INN PD CHOP OUT1 OUT2
X0 xchop_chopb CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 VDD CHOP xchop_chopb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 xchop_chopd xchop_chopb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 xchop_chopd xchop_chopb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X4 in1 xchop_chopb INP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X5 INP xchop_chopb in1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
X6 INP xchop_chopd in1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
X7 INN xchop_chopb in2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X8 in2 xchop_chopd INN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
X9 INP xchop_chopd in2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X10 INP xchop_chopb in2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
X11 INN xchop_chopd in1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X12 in1 xchop_chopb INN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
X13 bias PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 OUT1 bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
X15 OUT1 in1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X16 OUT2 bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
X17 OUT2 in2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
.ends
