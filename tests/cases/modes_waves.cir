modes post on known waveforms
* OUT - VREF settles exponentially after each of four edges, from the level of the last one.
* the first run has the power-up and select edges at 5, 40, 65 and 90 us, the two full-scale runs
* their edges at 5 and 30 us
.param t1=5u t2=40u t3=65u t4=90u
.param v0=0 v1=0.025 v2=0.1 v3=0.1 v4=0.025
.param tau1=1u tau2=1.5u tau3=1u tau4=0.7u
Vref VREF 0 0.9
Bout OUT VREF V = time < {t1} ? {v0} : time < {t2} ? {v1} + ({v0} - {v1})*exp(-(time - {t1})/{tau1}) :
+ time < {t3} ? {v2} + ({v1} - {v2})*exp(-(time - {t2})/{tau2}) :
+ time < {t4} ? {v3} + ({v2} - {v3})*exp(-(time - {t3})/{tau3}) : {v4} + ({v3} - {v4})*exp(-(time - {t4})/{tau4})

.control
save v(out) v(vref)
tran 10n 115u
write modes.raw v(out) v(vref)

alterparam t2=30u
alterparam t3=1
alterparam t4=2
alterparam v0=0.125
alterparam v1=0.5
alterparam v2=0.125
alterparam tau1=2u
alterparam tau2=1u
reset
tran 10n 55u
write modes_full_high.raw v(out) v(vref)

alterparam v0=-0.125
alterparam v1=-0.5
alterparam v2=-0.125
alterparam tau1=1.2u
alterparam tau2=1.8u
reset
tran 10n 55u
write modes_full_low.raw v(out) v(vref)
.endc
.end
