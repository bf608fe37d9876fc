Sequencer port hold at the clock tree
=====================================

The first run of the sequencer's flow stopped in clock tree synthesis with RSZ-0060 (maximum
buffer count reached) after the resizer had inserted 214 hold buffers. Before repair the worst hold
slack was -1.19 ns, the removal check of error from rst_n, and -0.52 ns from start to start_last.
Every input then had a minimum delay of 0 ns on the ideal edge of clk.

Cause: OpenSTA counts an input delay from the ideal clock edge, while the registers see the edge
after the tree (a clkbuf_16 root and 16 clkbuf_16 leaves). An input that reaches a register through
its port buffer alone missed hold by about the insertion delay, and the flow tried to make that up
with delay cells on nearly every input.

Fix: the port budgets count from the mean clock arrival at the block's registers, through
``at_mean_arrival`` of the sign-off's SDC helper, because the SoC's registers on both sides of
these ports sit at the same depth of its tree. The flow skips its own repair after the tree, and a
post-CTS hook reads the SDC again once the tree is built and repairs there. rst_n is bounded as an
asynchronous input with no hold check. With these constraints the flow inserts 4 hold buffers
after the tree and ends with 0.101 ns of hold slack at the fast corner.

Runs: ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` with budgets on the ideal edge,
then ``python3 flow/run.py build/work/flow/run2``, both at commit c97ae16 plus working-tree
changes.
