.include chopper.spice
.include opamp_n.spice
.include gainnet.spice

.subckt inamp VDD VSS INP INN VBN PD CHOP SEL8 SEL32 OUT1 OUT2 END1 END2

* each op-amp output and each string end is a pin of its own, joined in the top level, so that
* a bench can break either loop there
xchop VDD VSS INP INN CHOP IN1 IN2 chopper
xin1 VDD VSS IN1 FB1 OUT1 VBN PD opamp_n
xin2 VDD VSS IN2 FB2 OUT2 VBN PD opamp_n
xgain VDD VSS END1 END2 FB1 FB2 SEL8 SEL32 gainnet
.ends
