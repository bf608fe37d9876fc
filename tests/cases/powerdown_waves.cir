power-down post on known waveforms
* IP current from an ideal sink behind the ammeter, and OUT - VREF as exponential settling:
* wake-up from 0 to 0.5 V at 3 us with tau 1 us, then the sequence's recoveries from 3.5 us
* (to -0.125 V, tau 0.5 us) and from 26.5 us (to final2, tau 2 us)
.param ileak=50n islope=0 final2=0.5 sequence=0
Vdd VDD 0 1.8
Vipdd VDD VDD_IP 0
Ileak VDD_IP 0 pwl(0 {ileak} 3u {ileak*(1+islope)})
Vref VREF 0 0.9
Bwake WAKE 0 V = time < 3u ? 0 : 0.5*(1 - exp(-(time - 3u)/1u))
Bseq SEQ 0 V = time < 3.5u ? 0.3 : (time < 26.5u ? -0.125 + 0.425*exp(-(time - 3.5u)/0.5u) : {final2} - ({final2} + 0.125)*exp(-(time - 26.5u)/2u))
Bout OUT VREF V = {sequence} > 0.5 ? v(seq) : v(wake)

.control
save i(vipdd) v(out) v(vref)
tran 10n 28u
write powerdown_wake.raw i(vipdd) v(out) v(vref)
alterparam ileak=120n
reset
tran 10n 3u
write powerdown_reference.raw i(vipdd)
alterparam sequence=1
reset
tran 10n 48u
write powerdown_sequence.raw v(out) v(vref)
.endc
.end
