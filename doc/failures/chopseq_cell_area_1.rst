Sequencer cell area, first synthesis
====================================

The first synthesis of the sequencer gave 8,105 um2 of cells against the budget of about
5,000 um2 of the Tick-Bridge architecture (section Global-chop sequencer). In the plan's terms it
held 124 flip-flops and two 26-bit adders, where the plan counted some 90 flip-flops and two
25-bit adders.

Cause: the plan's count left out the latched configuration (32 flip-flops) and the counters of
the phase, the periods and the 640-cycle floor (26). The two parallel accumulators, each an adder
with its clear and its enable in front of 26 registers, took about 1,700 um2 each, because the
flow's default Kogge-Stone adders and ABC's mapping gave about 40 um2 a bit of logic besides the
register.

Change tried: the configuration ports were cut from 16 to 8 bits before this synthesis (16-bit
ports gave 9,050 um2 in a plain Yosys run), and Yosys's own adder (SYNTH_OPERATIONS_ARGS=-booth)
gave 7,526 um2. Neither reached the budget.

Runs: ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk synth`` in a scratch folder on
sky130hd with ABC_AREA=1, rtl/chopseq.sv with parallel sums, before commit of the sequencer (on
commit c97ae16).
