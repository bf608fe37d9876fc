.include opamp_p.spice

.subckt diffamp VDD VSS INP INN REF OUT SENSE IB

XOP VDD VSS P N OUT IB opamp_p

* gain resistors, 50k as two 25k segments, one geometry for the common-centroid row
XR1 INP R1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR2 R1 P VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR3 REF R3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR4 R3 P VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR5 INN R5 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR6 R5 N VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR7 SENSE R7 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR8 R7 N VSS sky130_fd_pr__res_high_po w=1.41 l=107.34

* shunts to VSS, same segment, put the pair's common mode near VDD/3
XR9 P R9 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR10 R9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR11 N R11 VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
XR12 R11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.34
.ends
