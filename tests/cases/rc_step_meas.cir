rc step with measurements
V1 in 0 pulse(0 1 1u 10n 10n 20u 40u)
R1 in out 1k
C1 out 0 1n
.tran 10n 10u
.meas tran vmax max v(out)
.meas tran t50 when v(out)=0.5 rise=1
.meas tran rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.meas tran vavg avg v(out) from=2u to=5u
.meas tran vend find v(out) at=9u
.end
