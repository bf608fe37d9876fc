Loop bench weights
==================

The first loop bench kept the injection weights of its ten loops in vectors made with
``compose`` and indexed them after each ``reset``. From the ninth loop on, ngspice found a
vector of the wrong length, warned, and the run was rejected.

Cause: not pinned down. The vectors were made before the first analysis and read after later
analyses had made other plots current, and ngspice then resolved one of the names to a vector of
eight elements.

Fix: the weights are list variables (``set w1 = ( ... )``), indexed as ``$w1[$k]``, which no
plot can shadow.
