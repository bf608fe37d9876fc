Model without the output filter's load
======================================

The first model of the front end with the output filter multiplied the six supply paths by the
filter's differential transfer and kept the ADC's 2 pF as the load of diffamp and of the VREF
buffer. The row model_agreement then read 1.95 to 2.47 dB, against its limit of 3 dB, where it had
read 1.3 to 1.9 dB without the filter (sign-off run on commit 0bf5eff with the filter as
working-tree changes, not kept).

Cause: the op-amps no longer drive 2 pF. Each drives RF into the filter's capacitors, about 3 kOhm
in series with 30 pF, which at 1 MHz is an admittance about thirteen times that of 2 pF. Behind
its output impedance each op-amp's own supply path divides differently into that load, and the
model left it out.

Fix: the model bench simulates a second copy of the drawn filter driven at one input with the
other held, and the model takes that input admittance as the load in diffamp's nodal equations and
in the VREF buffer's follower in place of the 2 pF. model_agreement reads 0.15 to 0.64 dB in the
sign-off run at commit e940f39.
