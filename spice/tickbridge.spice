.include bias.spice
.include chopper.spice
.include opamp_n.spice
.include opamp_p.spice
.include opamp_vref.spice
.include gainnet.spice
.include vref.spice
.include diffamp.spice

.subckt tickbridge VDD VSS INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF
xbias VDD VSS IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xchop VDD VSS INP INN CHOP IN1 IN2 chopper
xin1 VDD VSS IN1 FB1 O1 VBN_IN PD opamp_n
xin2 VDD VSS IN2 FB2 O2 VBN_IN PD opamp_n
xgain VDD VSS O1 O2 FB1 FB2 SEL8 SEL32 gainnet
xvref VDD VSS IB_VREF VREF VREF PD vref
xdiff VDD VSS O1 O2 VREF OUT OUT IB_DIFF diffamp
.ends tickbridge
