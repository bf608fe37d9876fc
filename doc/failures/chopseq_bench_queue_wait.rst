Wait on a queue in the sequencer bench
======================================

An early run of the sequencer's testbench stopped at its watchdog, 50 ms of simulated time, in the
case reset_midway, which then waited for the third adc_start before it asserted the reset.

Cause: the bench waited with ``wait (start_times.size() == 3)``. Icarus 13.0 does not wake a wait
on a queue's size when an element is pushed, so the statement never completed. A module that
pushes three elements into a queue at 10, 20 and 30 time units and waits for a size of two
shows the same.

Fix: the bench polls the size once a clock cycle, in a loop bounded by a count of cycles, as it
does in every loop that waits on the sequencer.

Runs: ``vvp`` of the bench compiled by ``iverilog -g2012`` 13.0 on commit c97ae16, the bench as
working-tree changes.
