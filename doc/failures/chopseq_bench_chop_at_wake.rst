CHOP edge at wake-up in the sequencer bench
===========================================

The first run of the sequencer's testbench failed the cases pair_order and wait_lengths at the
measurement input_minus_small, which found three CHOP edges for two pairs and a chop wait of
1,472 cycles against the 640 to 703 that it accepts.

Cause: the measurement before it had three pairs, and after an odd number of pairs the sequencer
leaves CHOP high in power-down. It lowers CHOP on the edge where PD falls at the next start, which
is correct, but the bench took that edge for the toggle of the first pair and paired every later
edge with the wrong sample.

Fix: the bench drops a CHOP edge that falls on the same instant as PD and checks the rest, one for
each pair. The first sample of every measurement is still checked to be taken with CHOP low.

Runs: ``python3 tb/run.py`` on commit c97ae16, the bench as working-tree changes, before and
after the fix.
