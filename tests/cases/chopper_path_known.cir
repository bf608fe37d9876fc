Chopper path of ideal elements: the gates pass the supply's ripple into IN1 at a known fraction and the output is 32 times the input difference
* the pins sit at half the ripple, as the bridge's common mode does, and IN1 takes k of the
* ripple on top of INP
.subckt gates INP INN VDD
E1 in1 INP VDD 0 {k}
E2 in2 INN 0 0 1
.ends

.param acsup=0 acsig=0 k=1m
Vdd VDD 0 dc 1.8 ac {acsup}
Vcm CM 0 dc 0.9 ac {acsup/2}
Vsig INP CM dc 0 ac {acsig}
Rinn INN CM 1
xinamp INP INN VDD gates
Eout OUT VREF INP INN 32
Vref VREF 0 0.9

.control
set filetype=binary
alterparam acsup=1
reset
ac lin 3 0.5meg 1.5meg
write chopper_supply.raw v(vdd) v(inp) v(inn) v(xinamp.in1) v(xinamp.in2)
alterparam acsup=0
alterparam acsig=1
reset
ac lin 3 0.5meg 1.5meg
write chopper_signal.raw v(out) v(vref) v(inp) v(inn)
.endc
.end
