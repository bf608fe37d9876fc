Sequencer core area
===================

The first routed run of the sequencer had a core of 13,348 um2 for 6,920 um2 of synthesised cells,
against the budget of about 10,000 um2. It used a core utilisation of 50 % and the flow's own
choice of port buffer.

Cause: the flow buffered the 109 switching ports with clkdlybuf4s15_1, 10.0 um2 each, and added
1,090 um2 of cells. With the taps, the clock tree and the rest of the repair buffers the placed
cells came to 8,786 um2, and at 50 % the core had room for much more.

Fix: the ports are buffered with buf_1 (3.75 um2), and the core utilisation is 68 % with a place
density of 0.85. With the state register also kept in the encoding of the RTL, the core is
9,774 um2 with 8,072 um2 of placed cells, and the router ends with no violation.

Runs: ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk CORE_UTILIZATION=50
PLACE_DENSITY=0.65`` with the stock port buffer, then ``python3 flow/run.py build/work/flow/run2``,
both at commit c97ae16 plus working-tree changes.
