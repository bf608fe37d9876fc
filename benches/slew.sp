Tick-Bridge slew rate of each op-amp on a large step in the whole circuit
.include ../spice/tickbridge.spice
.include fixture.spice

* the top level, wired as in tickbridge, with a step source in series with each sense pin.
* the sense side is light, so it takes the step and the op-amp has to slew its own output.
.param stepdiff=1 stepvref=0.4 tsense=20n
xbias VDD_IP VSS_IP IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xinamp VDD_IP VSS_IP INP INN VBN_IN PD CHOP SEL8 SEL32 O1 O2 O1 O2 inamp
xvref VDD_IP VSS_IP IB_VREF VREF_I SVREF_I PD vref
Vsvref VREF_I SVREF_I pulse(0 {stepvref} 13u {tsense} {tsense} 3u 1)
xdiff VDD_IP VSS_IP O1 O2 VREF_I OUT_I SOUT_I IB_DIFF diffamp
Vsout OUT_I SOUT_I pulse({-stepdiff/2} {stepdiff/2} 7u {tsense} {tsense} 3u 1)
xfilt OUT_I VREF_I OUT VREF VSS_IP outfilt

* in1 and in2: input common mode up 0.4 V at 1 us and back at 4 us
* diffamp: OUT up at 7 us and back at 10 us, VREF buffer: up at 13 us and back at 16 us
* adc switches in hold, as in the settling bench
.param ck0=0 vcm=0.4 tcm=1u tcmw=3u

.control
save v(o1) v(o2) v(out_i) v(vref_i)
tran 2n 19u
write slew.raw v(o1) v(o2) v(out_i) v(vref_i)
.endc
.end
