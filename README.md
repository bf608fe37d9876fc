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
      │          │             ┌── gates ◀── taps ┤  SEL8 SEL32  │        │
      │          └─ INN ─▶ in2 (opamp_n) ─── O2 ──┴──────────────┴─▶      │
      │                                                                    │
      └─ 400k ─┬─ 400k ─ VSS, 8 pF ─▶ vref buffer (opamp_p) ─▶ VREF ───────┴─▶ ADC
 IBIAS ─▶ bias ─▶ one tail line for in1 and in2, sunk currents for diffamp and the vref buffer
```

in1 and in2 are two-stage NMOS-input op-amps whose feedback taps come from one string of 64
equal res_high_po segments between O1 and O2. The select gates sit between the taps and the
op-amp inputs, where no current flows. The difference amplifier and the VREF buffer use a
PMOS-input op-amp with an NMOS second stage, so their Miller capacitors couple to ground and not
to VDD. Every current derives from IBIAS.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| INP, INN | input | bridge outputs near VDD/2, 500 Ohm source each |
| IBIAS | input | 10 uA sunk by the IP from the SoC reference |
| SEL8, SEL32 | input | gain select, 1.8 V CMOS: 01 (SEL32 high) gives 32; 00 and 10 give 8; 11 closes both gate pairs and gives 22 to 29, set by the gate resistance |
| OUT | output | VREF + gain (INP - INN); load at most one sampling switch and 2 pF |
| VREF | output | VDD/2, filtered, the ADC mid-scale; load at most one sampling switch and 2 pF, with no external decoupling |

## Results

All figures below come from the schematic (transistors with junction areas and estimated wire
loads, no layout yet), run by `make bench` at commit 813d561. Mismatch figures come from
`signoff sim signoff/tickbridge.toml psr gain offset --corner tt` at the same commit (10 fixed-seed
samples, 20 for offset). Corners: tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.62 V, -40 C with
resistors and capacitors high; ss_hot is ss, 1.62 V, 85 C, high; ff_hot is ff, 1.98 V, 85 C, low.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | tt mismatch, worst |
|---|---|---|---|---|---|---|
| supply gain at 1 MHz, dB | -30 | -41.4 | -42.6 | -41.2 | -40.2 | -36.5 |
| input-referred PSRR at 1 kHz, dB | 70 | 94.9 | 94.0 | 95.6 | 96.7 | 89.0 |
| gain error at gain 32, % | 2 | 0.45 | 0.39 | 0.43 | 0.80 | 1.39 |
| input noise 10 Hz to 10 kHz, uVrms | 10 | 4.84 | 4.41 | 5.39 | 5.21 | |
| phase margin in1 / in2, gain 32, deg | 55 | 114 / 117 | 115 / 117 | 116 / 118 | 110 / 114 | |
| phase margin in1 / in2, gain 8, deg | 55 | 92 / 94 | 98 / 99 | 96 / 97 | 87 / 89 | |
| phase margin of diffamp, deg | 55 | 77.7 | 92.8 | 81.2 | 71.5 | |
| phase margin of the VREF buffer, deg | 55 | 78.4 | 109 | 88.5 | 65.7 | |
| settling to 0.1 % of 0.5 V, us | 15 | 6.8 | 7.7 | 8.7 | 6.3 | |
| supply current, uA | 400 (tt) | 272 | 261 | 267 | 281 | |
| main: gain error from ADC samples, aggressor on, % | 2 | 0.19 | 0.27 | 0.23 | 0.41 | |
| input offset, mV (stretch) | 10 | | | | | 3.0 (3 sigma) |
| common-mode loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 73 / 73 | 84 / 83 | 78 / 78 | 64 / 64 | |
| differential loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 104 / 127 | 115 / 125 | 107 / 129 | 101 / 119 | |
| recovery after power-up and select changes, us | 15 (own) | 5.1 | 5.6 | 6.4 | 4.8 | |

The supply gain at 1 MHz also meets the stretch limit of -40 dB at every corner, but not in the
worst mismatch sample. Above 10 MHz the supply gain rises and reaches -5.3 dB at 100 MHz at
ss_cold. The model figure (model against transistors) is not measured yet, and no figure comes
from an extracted layout yet. `signoff/pending` lists every part not built.

## Use

```
make bench CORNER=tt      # one table of measures, a column per corner (all four without CORNER)
make test                 # the tests of the measurement code
```

`make opcheck CORNER=ss_cold` prints each transistor's Vgs - Vth and Vds - Vdsat at OUT - VREF of
-0.5, 0 and +0.5 V. `make signoff` runs the sign-off. `make layout`, `make extract` and
`make datasheet` are not built yet and fail.

## Tools

The project needs ngspice 45, Python 3.11 with numpy (pytest for the tests), the SKY130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which runs every bench at
the corners and mismatch samples of `signoff/tickbridge.limits.toml` and judges each figure.
Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on
the pending list. `.ci/run` installs the packages, runs `make test` and
`signoff run signoff/tickbridge.toml`, and prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (bias, opamp_n, opamp_p, gainnet, vref, diffamp) and the top level tickbridge |
| benches/ | ngspice decks psr, gain, noise, loop, step, idd, main, offset and modes, and the bench fixture they share |
| tickbridge/ | measurement code: raw-file reader, loop gain, settling, slew, the post scripts of the benches, the bench table and the operating-point check |
| tests/ | pytest cases of the measurement code, with their decks in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review table and a note on each design failure met |
| tools/ | the script that types out the string segments of gainnet |
