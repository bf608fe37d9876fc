.subckt outfilt OUT_I VREF_I OUT VREF VSS

* the filter alone holds every supply row from 1 to 100 MHz at the three output levels, so
* diffamp's output stage and its drawn loop stay as they are

* RF, 3 kohm a line as two 1.5 kohm segments of one geometry, so both lines match. the
* differential corner 1/(2 pi 2RF (CD + CG/2 + 1 pF)) is near 0.9 MHz at tt. with 4 kohm a line
* it fell to 0.53 MHz at ss_hot (signoff sim of the corner bench on the schematic, commit 0bf5eff
* with l = 7.66), below its 0.6 MHz floor
XRO1 OUT_I RO VSS sky130_fd_pr__res_high_po w=1.41 l=5.44
XRO2 RO OUT VSS sky130_fd_pr__res_high_po w=1.41 l=5.44
XRR1 VREF_I RR VSS sky130_fd_pr__res_high_po w=1.41 l=5.44
XRR2 RR VREF VSS sky130_fd_pr__res_high_po w=1.41 l=5.44

* CD, 12 units of 1.70 pF (20.4 pF), ten times the adc's 2 pF so a sample's kick moves
* OUT - VREF by under a tenth of its change. each site stacks an m3_1 and an m3_2 unit with
* met4 on OUT, so the plates on met3 and met5 are both VREF
XCD1A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD1B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCD2A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD2B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCD3A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD3B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCD4A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD4B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCD5A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD5B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCD6A OUT VREF sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCD6B VREF OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29

* CG, 8 units (13.6 pF) a line, equal on both, for a common-mode corner 1/(2 pi RF (CG + 2 pF))
* near 2.5 MHz. the adc's two switches differ at the ends of the swing and turn common ripple
* into a difference, and CD does not filter it
XCGO1A OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGO1B VSS OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGO2A OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGO2B VSS OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGO3A OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGO3B VSS OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGO4A OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGO4B VSS OUT sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGR1A VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGR1B VSS VREF sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGR2A VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGR2B VSS VREF sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGR3A VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGR3B VSS VREF sky130_fd_pr__cap_mim_m3_2 w=29 l=29
XCGR4A VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCGR4B VSS VREF sky130_fd_pr__cap_mim_m3_2 w=29 l=29
.ends
