Tick-Bridge chopped gain, t_chop and chopped supply gain at 1 MHz, aggressor on
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

* full scale each way, so that the toggle at 10 us steps OUT - VREF by 1 V. adc and chop locked
* to the ripple as in the residual offset bench
.param polarity=1 imb={polarity*0.5/32/vdd}
.param ripple=10m ck0=1 cktd=0.5u ckpw=200n ckper=1u tchop=10u tchopw=1 tchopper=2

* gear integration, because the trapezoidal rule rang after the adc's switch edges, so that OUT
* never repeated from one ripple period to the next within the band
.options method=gear

.control
save v(adco) v(adcr) v(ck) v(chop) v(vdd) v(out) v(vref) v(inp) v(inn)
tran 5n 31u
write chop_high.raw v(adco) v(adcr) v(ck) v(chop) v(vdd) v(out) v(vref) v(inp) v(inn)

alterparam polarity=-1
reset
tran 5n 31u
write chop_low.raw v(adco) v(adcr) v(ck) v(chop) v(vdd) v(out) v(vref) v(inp) v(inn)

* zero input, off the ripple's period: the adc clock of the main bench, 200 samples from 4 us with
* CHOP low, a toggle at 25.4 us, and 200 more from 45.475 us. each pair is then 41.475 us apart,
* near half a ripple period off, where (D0 - D1)/2 carries the ripple at about its full size
alterparam polarity=0
alterparam cktd=4u
alterparam ckpw=50n
alterparam ckper=105n
alterparam tchop=25.4u
reset
tran 5n 66.5u
write chop_unlocked.raw v(adco) v(adcr) v(ck) v(chop) v(vdd)
.endc
.end
