Tick-Bridge input stage alone in its own loop and load, Tian's method
.include ../spice/inamp.spice
.include ../spice/diffamp.spice

* supply through the lumped network of the front end's benches
Vsup VSUP 0 {vdd}
Rsup VSUP VSUPL 0.5
Lsup VSUPL VDD 1n
Cdec VDD 0 100p

* inputs at mid-supply through 500 ohm, the two arms of the bridge on each
Rb1 VDD INP 1k
Rb2 INP 0 1k
Rb3 VDD INN 1k
Rb4 INN 0 1k

* tail line made as the bias block makes it: the soc reference into two diode units, filtered
Iref VDD IBIAS 10u
Rref VDD IBIAS 10meg
Cref VDD IBIAS 50f
XM1 IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR1 IBIAS VBN 0 sky130_fd_pr__res_high_po w=1.41 l=150
XC1 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* select, chop and power-down pins at their levels through 1 kohm
.param sel32=1
Vsel8 S8D 0 0
Rsel8 S8D SEL8 1k
Vsel32 S32D 0 {sel32*vdd}
Rsel32 S32D SEL32 1k
Vchop CHD 0 0
Rchop CHD CHOP 1k
Vpd PDD 0 0
Rpd PDD PD 1k

* each loop broken between the op-amp output and its string end
.param vb1=0 ib1=0 vb2=0 ib2=0
xdut VDD 0 INP INN VBN PD CHOP SEL8 SEL32 D1 D2 O1 O2 inamp
Vb1 D1 O1 dc 0 ac {vb1}
Ib1 0 O1 dc 0 ac {ib1}
Vb2 D2 O2 dc 0 ac {vb2}
Ib2 0 O2 dc 0 ac {ib2}

* string ends loaded by the difference amplifier's schematic. Each end sees 50 kohm, O1 into the
* divider at P and O2 into N, which the amplifier's loop holds at P up to its bandwidth, so the
* load differs between the common and the differential loop and no passive network stands in
* for both. REF, IB and the adc load on OUT are those of the amplifier's own loop bench.
Vvref SREF 0 {vdd/2}
Rvref SREF REF 1.95k
Iib IB 0 10u
Rib IB 0 10meg
Cib IB 0 50f
xdiff VDD 0 O1 O2 REF OUT OUT IB diffamp
Vck CKD 0 {vdd}
Rck CKD CK 100
Rckb 0 CKB 100
XSWO1 OUT CK ADCO 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWO2 OUT CKB ADCO VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCO1 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCO2 ADCO 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
op
print v(d1) v(d2) v(vbn)
save v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2)

* per loop: gain select and the weight of each break; the pair's loops inject both outputs together
set s32 = ( 1 1 1 1 0 0 0 0 )
set w1 = ( 1 0 1 1 1 0 1 1 )
set w2 = ( 0 1 1 -1 0 1 1 -1 )
set k = 1
foreach loop in1_32 in2_32 cm_32 dm_32 in1_8 in2_8 cm_8 dm_8
  alterparam sel32=$s32[$k]

  * voltage injection
  alterparam vb1=$w1[$k]
  alterparam vb2=$w2[$k]
  reset
  ac dec 20 1k 1g
  write loop_{$loop}_v.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2)

  * current injection
  alterparam vb1=0
  alterparam vb2=0
  alterparam ib1=$w1[$k]
  alterparam ib2=$w2[$k]
  reset
  ac dec 20 1k 1g
  write loop_{$loop}_i.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2)
  alterparam ib1=0
  alterparam ib2=0
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
