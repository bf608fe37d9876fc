# run from the project root by layout/diffamp.py
load units

proc unit {name device args} {
    set before [cellname list children units]
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    foreach child [cellname list children units] {
        if {[lsearch $before $child] < 0} { cellname rename $child $name }
    }
}

# guard rings get metal on their left and right sides so that the script can tie them
unit diffamp_pmirror sky130_fd_pr__pfet_01v8_lvt w 16 l 2 nf 36 m 1 viagl 100 viagr 100
unit diffamp_ppair sky130_fd_pr__pfet_01v8_lvt w 17.5 l 1.25 nf 16 m 1 viagl 100 viagr 100
unit diffamp_nmirror sky130_fd_pr__nfet_01v8_lvt w 3.75 l 2 nf 8 m 1 viagl 100 viagr 100
unit diffamp_nstage sky130_fd_pr__nfet_01v8_lvt w 12.5 l 2 nf 4 m 1 viagl 100 viagr 100
unit diffamp_rgain sky130_fd_pr__res_high_po_1p41 w 1.41 l 107.34 nx 14 m 1 viagl 100 viagr 100
unit diffamp_rz sky130_fd_pr__res_high_po_1p41 w 1.41 l 31.36 nx 1 m 1 viagl 100 viagr 100
unit diffamp_cc sky130_fd_pr__cap_mim_m3_1 w 25.85 l 25.85 m 1

gds write build/layout/units.gds
quit -noprompt
