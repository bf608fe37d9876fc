.include bias.spice
.include inamp.spice
.include vref.spice
.include diffamp.spice

.subckt tickbridge VDD VSS INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF
xbias VDD VSS IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xinamp VDD VSS INP INN VBN_IN PD CHOP SEL8 SEL32 O1 O2 O1 O2 inamp
xvref VDD VSS IB_VREF VREF VREF PD vref
xdiff VDD VSS O1 O2 VREF OUT OUT IB_DIFF diffamp
.ends tickbridge
