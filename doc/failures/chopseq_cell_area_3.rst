Sequencer cell area, shared counter
===================================

The third attempt at the sequencer's budget of about 5,000 um2 of cells removed the serial adder's
own bit counter and its copy of CHOP. The 26 bits of each sum are now counted by the cycle counter
of the waits, and a CHOP toggle waits for the sum of the sample before it, as the next pair already
did, so CHOP cannot change during a sum. Synthesis gave 6,686 um2 of cells with 140 flip-flops,
against 6,844 um2 and 146 before, and the routed core is 9,372 um2.

The budget is out of reach with the function that the Tick-Bridge architecture asks for (section
Global-chop sequencer). 140 flip-flops at the 20 to 30 um2 of sky130hd's smallest registers take
about 3,700 um2, and two 26-bit sums, the configuration check, three counters and their compares
take the rest. Reaching 5,000 um2 would mean dropping the latched configuration, which the
architecture requires, or the held code, which the serial sums need because adc_data may change
after adc_valid, or a narrower sum, which wraps at N = 255. The core stays within
its own budget of 10,000 um2.

Run: ``python3 flow/run.py build/work/flow/final`` at commit c97ae16 with the sequencer and its
flow as working-tree changes (the RTL as committed with the sequencer).
