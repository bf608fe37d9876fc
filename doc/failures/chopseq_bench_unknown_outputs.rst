Unknown outputs in the sequencer bench
======================================

The first complete run of the sequencer's testbench failed its case no_unknown on 866,296 clock
edges, every edge from 337,656 ns to the end of the run. Every output printed as 0 or 1 at those
edges, and $isunknown of each output alone returned 0.

Cause: not pinned down. The bench called $isunknown once on the concatenation of all seven
outputs (57 bits), and Icarus 13.0 returned 1 for it from that edge on with no bit changing. A
small module that applies the same call to a concatenation of two 26-bit counters and two bits did
not show it over 400,000 edges.

Fix: the bench calls $isunknown once for each output and fails the case if any of them returns 1.
A sequencer with done left out of its reset still fails the case, from the first edge after
reset.

Runs: ``python3 tb/run.py`` with Icarus 13.0 on commit c97ae16, the bench as working-tree
changes, with the concatenated call and with one call for each output.
