.include bias.spice
.include inamp.spice
.include vref.spice
.include diffamp.spice
.include outfilt.spice

.subckt tickbridge VDD VSS INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF
xbias VDD VSS IBIAS PD VBN_IN IB_DIFF IB_VREF bias
xinamp VDD VSS INP INN VBN_IN PD CHOP SEL8 SEL32 O1 O2 O1 O2 inamp

* both loops close ahead of the filter and diffamp's reference takes VREF_I, so RF carries
* no dc current and adds no gain error
xvref VDD VSS IB_VREF VREF_I VREF_I PD vref
xdiff VDD VSS O1 O2 VREF_I OUT_I OUT_I IB_DIFF diffamp
xfilt OUT_I VREF_I OUT VREF VSS outfilt
.ends tickbridge
