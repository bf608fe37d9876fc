Chopper path probes under xdut
==============================

The first sign-off run with every cell drawn (`signoff run signoff/tickbridge.toml` at commit
74e77b1) could not read the psr bench: at every corner and sample ngspice stopped with "no writable
vector found" on v(xdut.xinamp_in1), so every row of psr and the chopper path over mismatch gave no
value.

Cause: the psr deck probed the pairs' gates as v(xdut.xinamp.in1), a net of the extracted inamp
below the instance xdut of the top level. signoff 1.6c renames a probe v(xdut.x1.n) to v(xdut.x1_n)
where it takes xdut for an instance of a flat cell, and it finds such instances by the cell's name
anywhere on the instance's line. The line of xdut carries the pin VREF, so xdut was taken for an
instance of the cell vref, and the probe was renamed to a net that does not exist. The tickbridge
subcircuit is no cell of the configuration, and its nets are not renamed.

Fix: psr no longer probes inside a cell. The chopper path is read by a deck of its own
(benches/chopper_path.sp), which writes out the top level's four instances, so that its probes
v(xinamp.in1) and v(xinamp.in2) name nets of inamp itself. The renaming is a fault of the command
and is left as it is; no deck probes below xdut.
