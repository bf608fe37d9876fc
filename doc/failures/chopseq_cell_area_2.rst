Sequencer cell area, bit-serial sums
====================================

The second attempt at the sequencer's budget of about 5,000 um2 of cells formed result and offset
bit-serially: the code is held in a 16-bit shift register after adc_valid, and one full adder for
each sum adds it over 26 cycles, least significant bit first, into registers that rotate back into
place. The next event waits for the sum, so the 26 cycles add at most one ripple period between
two samples. Synthesis gave 6,920 um2 of cells with 151 flip-flops,
against 8,105 um2 with the parallel adders.

The flow's adder and mapping options were then compared on the routed block: 6,749 to 7,058 um2
(Kogge-Stone, Han-Carlson, Sklansky and Yosys's own adder, each with ABC's area and speed
scripts), and 6,844 um2 with Han-Carlson, ABC's area script and the state register kept in the
RTL's encoding (SYNTH_ARGS=-nofsm), which the flow keeps. The smallest, 6,749 um2, came from the
flow's wrapped operators, whose runs aborted ABC with return code 134 and were not used.

What is left: the 151 flip-flops alone take 3,835 um2, 56 % of the cells, because the sums (52),
the held code (16), the latched configuration (32) and the counters (31) must each be stored.

Runs: ``python3 flow/run.py WORK`` with each option set in the environment, at commit c97ae16 with
the sequencer and its flow as working-tree changes.
