Two-pole loop of ideal elements, broken at OUT by Tian's method, vectors named as the difference amplifier loop bench writes them
* first stage, inverting, dominant pole
G1 n1 0 inn 0 {fbsign*gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}

* output stage with finite output resistance, second pole
G2 0 out n1 0 {gm2}
Ro out 0 {ro}
Co out 0 {co}

* break
Vb out sense dc 0 ac {vac}
Ib 0 sense dc 0 ac {iac}

* load, and feedback into a loaded input
Rl sense 0 {rl}
Rf sense inn {rf}
Rg inn 0 {rg}
Cg inn 0 {cg}

.param fbsign=1
.param gm1=1m r1=100k c1=1.6n
.param gm2=10m ro=10k co=100p
.param rl=4k rf=3k rg=1k cg=100p
.param vac=1 iac=0

.control
set filetype=binary
ac dec 100 10 100meg
write diffamp_loop_v.raw v(out) v(sense) i(vb)
alterparam vac=0
alterparam iac=1
reset
ac dec 100 10 100meg
write diffamp_loop_i.raw v(out) v(sense) i(vb)
.endc
.end
