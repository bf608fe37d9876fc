Tick-Bridge chopper path at 1 MHz, the bridge's common-mode ripple turned differential at the pairs' gates
.include ../spice/tickbridge.spice
.include fixture.spice

* the top level, wired as in tickbridge and written out here, so that the probes at the pairs'
* gates name nets of inamp itself. under xdut signoff 1.6c renames them wrongly, because it takes
* the pin VREF on the line of xdut for an instance of the cell vref
xbias VDD_IP VSS_IP IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xinamp VDD_IP VSS_IP INP INN VBN_IN PD CHOP SEL8 SEL32 O1 O2 O1 O2 inamp
xvref VDD_IP VSS_IP IB_VREF VREF_I VREF_I PD vref
xdiff VDD_IP VSS_IP O1 O2 VREF_I OUT_I OUT_I IB_DIFF diffamp
xfilt OUT_I VREF_I OUT VREF VSS_IP outfilt

.control
save v(out) v(vref) v(vdd) v(inp) v(inn) v(xinamp.in1) v(xinamp.in2)

* ripple on the vdd pin
alterparam acsup=1
reset
ac lin 3 0.5meg 1.5meg
write chopper_supply.raw v(vdd) v(inp) v(inn) v(xinamp.in1) v(xinamp.in2)

* differential signal
alterparam acsup=0
alterparam acsig=1
reset
ac lin 3 0.5meg 1.5meg
write chopper_signal.raw v(out) v(vref) v(inp) v(inn)
.endc
.end
