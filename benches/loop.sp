Tick-Bridge loop gain of each op-amp in its own loop and load, Tian's method
.include ../spice/tickbridge.spice
.include fixture.spice

* the top level, wired as in tickbridge, with a break at each op-amp output
.param vb1=0 ib1=0 vb2=0 ib2=0 vb3=0 ib3=0 vb4=0 ib4=0
xbias VDD_IP VSS_IP IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xinamp VDD_IP VSS_IP INP INN VBN_IN PD CHOP SEL8 SEL32 D1 D2 O1 O2 inamp
Vb1 D1 O1 dc 0 ac {vb1}
Ib1 0 O1 dc 0 ac {ib1}
Vb2 D2 O2 dc 0 ac {vb2}
Ib2 0 O2 dc 0 ac {ib2}
xvref VDD_IP VSS_IP IB_VREF VREF_I SVREF_I PD vref
Vb3 VREF_I SVREF_I dc 0 ac {vb3}
Ib3 0 SVREF_I dc 0 ac {ib3}
xdiff VDD_IP VSS_IP O1 O2 VREF_I OUT_I SOUT_I IB_DIFF diffamp
Vb4 OUT_I SOUT_I dc 0 ac {vb4}
Ib4 0 SOUT_I dc 0 ac {ib4}
xfilt OUT_I VREF_I OUT VREF VSS_IP outfilt

* gate resistance at mid-supply: 1 uA through each closed gate of a spare string
Vgmid GMID 0 {vdd/2}
xgt32 VDD_IP VSS_IP GMID GMID GFB32 GFB32B SEL8 VDD_IP gainnet
xgt8 VDD_IP VSS_IP GMID GMID GFB8 GFB8B SEL8 VSS_IP gainnet
Igt32 0 GFB32 1u
Igt8 0 GFB8 1u

.control
op
let r_gate32_ohm = (v(gfb32) - v(xgt32.a32))/1u
let r_gate8_ohm = (v(gfb8) - v(xgt8.a8))/1u
print r_gate32_ohm r_gate8_ohm
save v(gfb32) v(xgt32.a32) v(gfb8) v(xgt8.a8) v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2) v(vref_i) v(svref_i) i(vb3) v(out_i) v(sout_i) i(vb4)

* per loop: gain select and the weight of each break; the pair's loops inject both outputs together
set s32 = ( 1 1 1 1 0 0 0 0 1 1 )
set w1 = ( 1 0 1 1 1 0 1 1 0 0 )
set w2 = ( 0 1 1 -1 0 1 1 -1 0 0 )
set w3 = ( 0 0 0 0 0 0 0 0 0 1 )
set w4 = ( 0 0 0 0 0 0 0 0 1 0 )
set k = 1
foreach loop in1_32 in2_32 cm_32 dm_32 in1_8 in2_8 cm_8 dm_8 diff vref
  alterparam sel32=$s32[$k]

  * voltage injection
  alterparam vb1=$w1[$k]
  alterparam vb2=$w2[$k]
  alterparam vb3=$w3[$k]
  alterparam vb4=$w4[$k]
  reset
  ac dec 20 1k 1g
  write loop_{$loop}_v.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2) v(vref_i) v(svref_i) i(vb3) v(out_i) v(sout_i) i(vb4)

  * current injection
  alterparam vb1=0
  alterparam vb2=0
  alterparam vb3=0
  alterparam vb4=0
  alterparam ib1=$w1[$k]
  alterparam ib2=$w2[$k]
  alterparam ib3=$w3[$k]
  alterparam ib4=$w4[$k]
  reset
  ac dec 20 1k 1g
  write loop_{$loop}_i.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2) v(vref_i) v(svref_i) i(vb3) v(out_i) v(sout_i) i(vb4)
  alterparam ib1=0
  alterparam ib2=0
  alterparam ib3=0
  alterparam ib4=0
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
