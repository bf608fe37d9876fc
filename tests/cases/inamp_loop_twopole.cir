Two equal two-pole loops of ideal elements, each broken at its output by Tian's method, vectors named as the input stage's loop bench writes them
.subckt loop drv fb
G1 n1 0 inn 0 {fbsign*gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 drv n1 0 {gm2}
Ro drv 0 {ro}
Co drv 0 {co}
Rl fb 0 {rl}
Rf fb inn {rf}
Rg inn 0 {rg}
Cg inn 0 {cg}
.ends

* in1 breaks between d1 and o1, in2 between d2 and o2
x1 d1 o1 loop
Vb1 d1 o1 dc 0 ac {vb1}
Ib1 0 o1 dc 0 ac {ib1}
x2 d2 o2 loop
Vb2 d2 o2 dc 0 ac {vb2}
Ib2 0 o2 dc 0 ac {ib2}

.param fbsign=1
.param gm1=1m r1=100k c1=1.6n
.param gm2=10m ro=10k co=100p
.param rl=4k rf=3k rg=1k cg=100p
.param vb1=0 ib1=0 vb2=0 ib2=0

.control
set filetype=binary
* per loop, the weight of each break: in1 alone, in2 alone, both in phase, in anti-phase
set w1 = ( 1 0 1 1 1 0 1 1 )
set w2 = ( 0 1 1 -1 0 1 1 -1 )
set k = 1
foreach loop in1_32 in2_32 cm_32 dm_32 in1_8 in2_8 cm_8 dm_8
  alterparam vb1=$w1[$k]
  alterparam vb2=$w2[$k]
  reset
  ac dec 100 10 100meg
  write loop_{$loop}_v.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2)
  alterparam vb1=0
  alterparam vb2=0
  alterparam ib1=$w1[$k]
  alterparam ib2=$w2[$k]
  reset
  ac dec 100 10 100meg
  write loop_{$loop}_i.raw v(d1) v(o1) i(vb1) v(d2) v(o2) i(vb2)
  alterparam ib1=0
  alterparam ib2=0
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
