Codes lost on the way into the co-simulated sequencer
=====================================================

The first run of the co-simulation bench at tt read result_mismatch = 1 and offset_mismatch = 1,
with four samples, every code within half a code of its held voltage and both pairs a whole
number of ripple periods apart. The sequencer's result and offset were both 18 above the sums of
the four codes in the raw file (65132 against 65114, and -156 against -174). The first three
samples were summed correctly, and the fourth, the only one whose code differed from the code
before it, was taken as 16253 where the ADC gave 16235.

Cause: the ADC's bits reached d_cosim straight from its quantiser. The copy stage of its sample
and hold settles through about twenty codes within a nanosecond, among them 16253, and each of
those timepoints changed many of the sixteen bits at once. d_cosim did not pass every one of
those events to the Verilated model, which kept bits of an intermediate code while the bit nodes
in the raw file ended at 16235. Its input queue (128 events by default) discards the latest
events when a burst fills it, which fits what was seen. The same sequence of codes gives 65114
and -174 in Icarus Verilog and in Verilator alone, so the sequencer is not at fault.

Fix: the quantiser's bits are loaded into a register of XSPICE flip-flops two clock cycles after
adc_start, well after the copy has settled, and only that register drives the sequencer's
adc_data. Each bit then changes at most once per conversion. The post reads the codes from the
same register, so it compares the sums with what the sequencer received.

Runs: ``signoff sim signoff/tickbridge.toml cosim_chop --corner tt -j 2`` on commit c97ae16 with
the co-simulation bench, its wrapper and its post uncommitted, before and after the register, and
the sequencer replayed with the four codes of the first run in Icarus Verilog and Verilator.
