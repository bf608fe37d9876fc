# Tick-Bridge

Tick-Bridge is a resistive-bridge sensor front end on SKY130. It reads a strain or pressure bridge
excited ratiometrically from VDD and drives the sampling ADC of a sub-GHz sensor-radio SoC, whose
modem and PA logic share its 1.8 V supply. It is a three-op-amp instrumentation amplifier with a
gain of 8 or 32, and its output is OUT minus VREF. Its main figure is supply rejection at 1 MHz:
ripple on VDD reaches the output at least 30 dB down at every corner. Half of that ripple also
arrives as input common mode, since the bridge hangs from the same supply.

```
 VDD ─┬─ bridge ─┬─ INP ─▶ in1 (opamp_n) ─── O1 ──┬──────────────┬─▶ diffamp (opamp_p) ─▶ OUT ─▶ ADC
      │          │             ▲ FB1              │   gainnet    │        ▲ REF
      │          │             └── gates ◀── taps ┤  64 x 1.25k  │        │
      │          │             ┌── gates ◀── taps ┤  SEL32       │        │
      │          └─ INN ─▶ in2 (opamp_n) ─── O2 ──┴──────────────┴─▶      │
      │                                                                    │
      └─ 400k ─┬─ 400k ─ VSS, 8 pF ─▶ vref buffer (opamp_vref) ▶ VREF ─────┴─▶ ADC
 IBIAS ─▶ bias ─▶ one tail line for in1 and in2, sunk currents for diffamp and the vref buffer
```

in1 and in2 are two-stage NMOS-input op-amps whose feedback taps come from one string of 64
equal res_high_po segments between O1 and O2. The select gates sit between the taps and the
op-amp inputs, where no current flows. The difference amplifier and the VREF buffer use a
PMOS-input op-amp with an NMOS second stage, so their Miller capacitors couple to ground and not
to VDD. Every current derives from IBIAS. The front end has no logic of its own, because the
gain select is decoded by transistors in the gain network and the ADC clock belongs to the
testbench, so there is no logic bench, logic flow or logic fault.

The difference amplifier (diffamp, with its op-amp, Miller network and eight gain and four shunt
segments) is drawn by layout/diffamp.py, and every bench of the front end simulates its
extraction. The other blocks are simulated from their schematics, with junction areas and
estimated wire loads.

![diffamp layout](doc/diffamp_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| INP, INN | input | bridge outputs near VDD/2, 500 Ohm source each |
| IBIAS | input | 10 uA sunk by the IP from the SoC reference |
| SEL32 | input | gain select, 1.8 V CMOS: high gives 32, low gives 8 |
| SEL8 | input | not decoded, since SEL32 takes priority: codes 00 and 10 (SEL8, SEL32) give 8, codes 01 and 11 give 32 |
| OUT | output | VREF + gain (INP - INN); load at most one sampling switch and 2 pF |
| VREF | output | VDD/2, filtered, the ADC mid-scale; load at most one sampling switch and 2 pF, with no external decoupling |

## Results

Every figure of the front end comes from `signoff run signoff/tickbridge.toml` at commit
793c3d0, which simulates diffamp from its extracted layout (Magic, capacitance only) and the other
blocks from their schematics. The phase margin of diffamp alone comes from
`signoff run signoff/diffamp.toml` at commit a3b3f49, whose diffamp and layout script are the
same, and the slew rates from
`signoff sim signoff/tickbridge.toml slew --samples 0` at commit 793c3d0. Mismatch columns give
the worst of 10 fixed-seed samples at each of the four corners (40 in all). Corners: tt is tt,
1.8 V, 27 C; ss_cold is ss, 1.62 V, -40 C with resistors and capacitors high; ss_hot is ss,
1.62 V, 85 C, high; ff_hot is ff, 1.98 V, 85 C, low. "own" marks a row of the project's own.
The sign-off also holds every row at fs_1v98_hot (fs, 1.98 V, 85 C, typical resistors and
capacitors), a crossing kept as a corner of the project's own, and the project's row `headroom`
(50 mV of Vds - Vdsat on every transistor but the select gates) at every corner. Both came after
the run above. Their figures are in doc/crossings.rst and in `signoff sim signoff/tickbridge.toml
opcheck main modes noise --samples 0` at five corners on the tree of commit f362047.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | mismatch, worst |
|---|---|---|---|---|---|---|
| supply gain at 1 MHz, dB | -30 | -40.6 | -41.7 | -40.3 | -39.4 | -35.9 |
| supply gain at 1 MHz from ADC samples, aggressor on, dB | -30 (own) | -40.9 | -45.7 | -41.5 | -40.0 | |
| input-referred PSRR at 1 kHz, dB | 70 | 96.0 | 94.8 | 97.6 | 98.8 | 84.5 |
| gain error at gain 32, % | 2 | 0.51 | 0.43 | 0.49 | 0.74 | 1.30 |
| gain error at gain 8, % | | 0.30 | 0.26 | 0.27 | 0.37 | 0.64 |
| gain error from ADC samples, aggressor on, % | 2 | 0.25 | 0.33 | 0.29 | 0.34 | |
| gain error at select codes 00 / 01, % | 2 (own) | 0.30 / 0.52 | 0.26 / 0.44 | 0.27 / 0.50 | 0.38 / 0.77 | |
| gain error at select codes 10 / 11, % | 2 (own) | 0.30 / 0.52 | 0.26 / 0.44 | 0.27 / 0.50 | 0.38 / 0.77 | |
| gain nonlinearity, OUT - VREF of -0.5 to +0.5 V, % of 1 V | | 0.011 | 0.010 | 0.009 | 0.025 | 0.028 |
| input noise 10 Hz to 10 kHz, uVrms | 10 | 4.84 | 4.41 | 5.40 | 5.21 | |
| phase margin in1 / in2, gain 32, deg | 55 | 112 / 114 | 113 / 114 | 113 / 115 | 108 / 111 | |
| phase margin in1 / in2, gain 8, deg | 55 | 90 / 91 | 96 / 96 | 93 / 94 | 84 / 86 | |
| phase margin of diffamp in the front end, deg | 55 | 76.4 | 90.7 | 79.7 | 70.6 | |
| phase margin of diffamp alone (pm_diff_drawn), deg | 55 | 76.5 | 90.4 | 79.7 | 70.9 | |
| phase margin of the VREF buffer, deg | 55 | 78.5 | 109.4 | 88.5 | 65.9 | |
| common-mode loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 70 / 70 | 80 / 80 | 74 / 74 | 61 / 61 | |
| differential loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 104 / 125 | 114 / 124 | 107 / 128 | 100 / 118 | |
| settling to 0.1 % of 0.5 V, us | 15 | 6.9 | 7.8 | 8.8 | 6.4 | |
| slew rate in1 and in2, rise / fall, V/us | | 3.6 / 3.2 | 3.3 / 2.7 | 3.2 / 2.8 | 4.0 / 3.5 | |
| slew rate of diffamp, rise / fall, V/us | | 11.3 / 12.9 | 9.7 / 11.2 | 9.9 / 11.2 | 13.2 / 14.8 | |
| slew rate of the VREF buffer, rise / fall, V/us | | 12.2 / 5.9 | 11.4 / 4.6 | 10.6 / 5.3 | 12.0 / 6.8 | |
| supply current, uA | 400 (tt) | 272 | | | | |
| recovery after power-up and select changes, us | 15 (own) | 5.1 | 5.7 | 6.5 | 4.9 | |
| input offset, mean and 3 sigma, mV (stretch) | 10 | | | | | -0.29 and 2.62 (20 samples, tt) |

The ADC's sampling switch adds 0.26 % to the gain seen in its held samples, because its hold
step depends on the signal (-0.83 mV at OUT - VREF of -0.23 V, +0.36 mV at +0.23 V, tt), so the
gain error from ADC samples reads below that of the gain bench. The same hold step carries a
1 MHz part of its own, which partly cancels the IP's at ss_cold. Both are properties of the ADC
load, not of the IP.

The stretch row for the supply gain at 1 MHz (-40 dB) is missed with the extracted core at
ff_hot (-39.4 dB), where the schematic gave -40.4 dB at ff_hot, and in the worst mismatch samples.
Above 10 MHz the supply gain rises and reaches -7.1 dB at ss_cold. The model figure (model
against transistors) is not measured yet. `signoff/pending` lists every part not built and every
figure not met. The crossings of the supply, temperature and process ranges are recorded in
doc/crossings.rst.

## Use

```
make bench CORNER=tt      # one table of measures, a column per corner (all four without CORNER)
make test                 # the tests of the measurement code
make layout               # build/layout/diffamp.gds from layout/diffamp.py
make extract              # signoff's extraction of diffamp, then its loop bench on the extraction
make crossings            # each block's shortest bench at the crossings, into doc/crossings.rst
```

`make opcheck CORNER=ss_cold` prints each transistor's Vgs - Vth and Vds - Vdsat at OUT - VREF of
-0.5, 0 and +0.5 V. `make signoff` runs the sign-off of the front end. `make bench`, `make signoff`
and `make crossings` need the layout, so `make layout` comes first. `make datasheet` is not built
yet and fails.

## Tools

The project needs ngspice 45, Python 3.11 with its venv module, the SKY130A PDK
under `$PDK_ROOT`, Magic and netgen, a Python with KLayout's module named by `$PYTHON_EXE` (for
layout/diffamp.py), and `signoff`, the sign-off command of this machine. The Python packages are
pinned in requirements.txt, and make installs them into build/venv the first time a target needs
them. That venv comes first on the PATH of every recipe, because the post scripts that signoff
runs call python3. signoff runs every bench at the corners and mismatch samples of the locked
limits, judges each figure, and for the drawn core runs DRC, LVS and extraction. Only a run that
ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list.
`.ci/run` installs the packages, runs `make test` and `make layout`, then `signoff run` on
signoff/diffamp.toml and signoff/tickbridge.toml, and prints `signoff/pending`.

The raw files of ngspice are read by the project's own reader, tickbridge/rawfile.py, and not by
spicelib. spicelib 1.6.4 reads the raw files of the tests and those of a tt run of the psr, gain,
loop, step, main and modes benches to the same values, bit for bit, and the post scripts print
the same figures from it. It raises an error on a binary file cut inside its data, an ascii file
cut by whole lines, a garbled variable line, and a garbled No. Points or Plotname line (the last
two as a plain ValueError or KeyError). It reads without an error an empty file or one cut inside
its header (as no plots), an ascii file cut inside its last number, bytes left over after the last
plot, a first plot cut short ahead of a second one, a No. Points line one above or below the true
count, a No. Variables line that disagrees with the variable table, and a garbled Flags line of an
AC plot. It also returns a .meas vector tagged dims=1 at the length of the plot, padding included.
tickbridge/rawfile.py raises RawFileError on every one of these, and the tests hold each case.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (bias, opamp_n, opamp_p, gainnet, vref, diffamp) and the top level tickbridge |
| layout/ | diffamp.py, which places and wires the diffamp units in klayout.db, units.tcl, which makes the unit devices with the kit's Magic generators, and plot.py, which draws doc/diffamp_layout.png |
| benches/ | ngspice decks psr, gain, noise, loop, step, slew, idd, main, offset and modes, the bench fixture they share, and diffamp_loop, the loop of the drawn diffamp alone |
| tickbridge/ | measurement code: raw-file reader, loop gain, settling, slew, sine fit, the post scripts of the benches, the bench table and the operating-point check |
| tests/ | pytest cases of the measurement code and the crossings record, with their decks in tests/cases/ and the planted layout fault in tests/faults/ |
| signoff/ | the locked limits, the configurations of the front end and of the drawn diffamp, and the pending list |
| crossings/ | the configuration of the crossings and table.py, which writes doc/crossings.rst |
| doc/ | the design review table, the crossings record, a note on each design failure met, and the layout plot |
| tools/ | the script that types out the string segments of gainnet |
