# Tick-Bridge

Tick-Bridge is a resistive-bridge sensor front end on SKY130. It reads a strain or pressure bridge
excited ratiometrically from VDD and drives the sampling ADC of a sub-GHz sensor-radio SoC, whose
modem and PA logic share its 1.8 V supply. It is a three-op-amp instrumentation amplifier with a
gain of 8 or 32, and its output is OUT minus VREF. Its main figure is supply rejection at 1 MHz:
ripple on VDD reaches the output at least 30 dB down at every corner. Half of that ripple also
arrives as input common mode, since the bridge hangs from the same supply.

```
 VDD ─┬─ bridge ─┬─ INP ─▶ in1 (opamp_n) ─── O1 ──┬──────────────┬─▶ diffamp (opamp_p) ─ OUT_I ── RF ──┬─▶ OUT ─▶ ADC
      │          │             ▲ FB1              │   gainnet    │        ▲ REF                        │
      │          │             └── gates ◀── taps ┤  64 x 1.25k  │        │                           CD
      │          │             ┌── gates ◀── taps ┤  SEL32       │        │                            │
      │          └─ INN ─▶ in2 (opamp_n) ─── O2 ──┴──────────────┴─▶      │                            │
      │                                                                   │                            │
      └─ 400k ─┬─ 400k ─ VSS, 8 pF ─▶ vref buffer (opamp_vref) ─ VREF_I ──┴────────────────────── RF ──┴─▶ VREF ─▶ ADC
 IBIAS ─▶ bias ─▶ one tail line for in1 and in2, sunk currents for diffamp and the vref buffer
                                                       outfilt: RF, CD, and CG from OUT and from VREF to VSS
```

in1 and in2 are two-stage NMOS-input op-amps whose feedback taps come from one string of 64
equal res_high_po segments between O1 and O2. The select gates sit between the taps and the
op-amp inputs, where no current flows. The difference amplifier (opamp_p) and the VREF buffer
(opamp_vref) use a PMOS-input op-amp with an NMOS second stage, so their Miller capacitors
couple to ground and not to VDD. opamp_vref has a wider pair, because its input sits at VDD/2
where its tail has the least room, and keeps a 1.8 pF Miller capacitor for its phase margin,
where opamp_p has 1.35 pF for a faster diffamp. Every current derives from IBIAS. The gain select
is decoded by transistors in the gain network. The chop and power-down sequence is run by a
synthesisable sequencer, chopseq, in the SoC's clock domain (section Global-chop sequencer).

diffamp and the VREF buffer close their loops at OUT_I and VREF_I, ahead of a passive output
filter (outfilt) that drives the pins OUT and VREF and holds the supply gain under -30 dB up to
100 MHz (section Output filter).

The front end is five drawn cells: bias, inamp (the chopper, in1, in2 and the gain network),
vref (the divider, its filter and the VREF buffer), diffamp and outfilt. Every bench of the front
end simulates their extractions, and the macro that places them is delivered as one GDS and a LEF
(section Layout).

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| INP, INN | input | bridge outputs near VDD/2, 500 Ohm source each |
| IBIAS | input | 10 uA sunk by the IP from the SoC reference |
| SEL32 | input | gain select, 1.8 V CMOS: high gives 32, low gives 8 |
| SEL8 | input | not decoded, since SEL32 takes priority: codes 00 and 10 (SEL8, SEL32) give 8, codes 01 and 11 give 32 |
| PD | input | power-down, 1.8 V CMOS: high turns every current of the IP off and leaves OUT and VREF undriven |
| CHOP | input | input polarity, 1.8 V CMOS: low passes INP to in1 and INN to in2, high swaps them |
| OUT | output | VREF + gain (INP - INN), through the output filter; load at most one sampling switch and 2 pF |
| VREF | output | VDD/2, the ADC mid-scale, through the output filter; load at most one sampling switch and 2 pF, with no external decoupling |

The subcircuit tickbridge takes its ports in the order VDD VSS INP INN IBIAS SEL8 SEL32 PD CHOP
OUT VREF.

A change of SEL32 steps OUT - VREF by three quarters of its value at gain 32. OUT - VREF settles to
0.5 mV of its new value (0.1 % of 0.5 V) in a time that grows with that step, so the SoC should
wait the recovery at full scale of the results table after a change of gain. The modes bench times
the select changes twice. Its first run has a bridge imbalance of 0.002 of VDD, which puts OUT -
VREF at 0.026 V at gain 8 and 0.104 V at gain 32 at 1.62 V, and also times the power-up. Two more
runs have the bridge balanced and a clean source of +15.625 mV and then -15.625 mV in series with
INP, for +0.5 and -0.5 V at gain 32, and SEL32 rises at 5 us and falls at 30 us. The ADC's switches
stay in track in each run.

## Power-down

PD high turns every current of the IP off. The bias block pulls its NMOS lines (VBN_IN, VCN) to
VSS and its PMOS lines (PREF, IB_DIFF, IB_VREF) to VDD, so that every current source of every
op-amp has zero gate drive, and the VREF divider is opened at its VDD end by a pfet_01v8 switch.
OUT and VREF are not driven in power-down, so the ADC must not sample them. The SoC's 10 uA
reference is expected to be off in power-down. With it on, its current flows to VSS through the
IP and is not counted as the IP's own. After PD falls, OUT - VREF is within 0.1 % of its value
in the wake-up time of the results table.

## Chopped input

CHOP swaps the inputs ahead of in1 and in2 through four transmission gates (the chopper block),
so the SoC can remove the offset of every op-amp by global chop. With D0 an ADC sample taken with
CHOP low and D1 one taken with CHOP high, (D0 - D1)/2 is the gain times INP - INN, because the
swap reverses the signal and not the offsets, and (D0 + D1)/2 is the offset. The SoC's sequence
is:

1. Set CHOP low, wait t_chop, and take D0.
2. Set CHOP high, wait t_chop, and take D1.
3. Space D0 and D1 by a whole number of ripple periods, by timing CHOP and the ADC from the clock
   that makes the ripple, so that the ripple drops out of D0 - D1.

The sequencer chopseq runs this sequence in logic (section Global-chop sequencer).

Each toggle steps OUT - VREF by twice the signal, up to 1 V at full scale, and t_chop is the
settling of that step to 0.01 %. The SoC may use the limit of 20 us or the worst figure of the
results table. With a timing that is not locked to the ripple, the ripple stays in each pair and
averages down over many pairs, and the chopped supply gain of the results table applies. The gates
are 40 um wide, for 273 Ohm at ss_cold in the sign-off run at 64c2671, so that the difference
between the two conducting paths turns little of the bridge's common-mode ripple into a
differential input.

Two benches show the chop on the whole circuit with the ADC load and the 10 mVpp aggressor on.
Both start from the operating point with CHOP low and use an ADC clock of 1 MHz that holds for
200 ns from 0.5 us past each microsecond, between the aggressor's edges. CHOP rises at 10 us, D0
is the sample at 9.5 us and D1 the one at 30.5 us, 21 ripple periods apart.

| bench | runs | figures |
|---|---|---|
| chop_offset | zero input, then the same run with CHOP held | `residual_uv`, (D0 - D1)/2 over the gain of 32, input-referred and signed; `floor_uv`, its magnitude from the held run; `offset_mv`, (D0 + D1)/2 over the gain |
| chop | full-scale input of either sign (imb = ±0.5/32/VDD, so each toggle steps OUT - VREF by 1 V), then zero input with the ADC clock of the main bench and a toggle at 25.4 us | `gain_error_pct`; `settle_us`, the worse of the falling and rising step; `supply_gain_1m_db` |

The chopped gain is the difference of (D0 - D1)/2 between the two full-scale runs over the
difference of INP - INN, averaged from D0 to D1. The ripple at OUT (up to 316 uVpp at -30 dB)
exceeds the band of 100 uV for t_chop, so OUT - VREF after the toggle is timed against its own
last ripple period, repeated back to the toggle. The measure fails when the last two periods
differ by more than 10 uV. For the chopped supply gain the third run takes 200 samples with CHOP
low from 4 us and 200 more from 45.475 us, 20 us after the toggle, and pairs the i-th sample of
each window. The pairs are 41.475 us apart and their ripple phases are spread over 200 values, so
(D0 - D1)/2 carries the ripple, and the complex gain to it from the 1 MHz ripple at the VDD pin
and a constant are fitted by least squares. The constant is printed as `unlocked_offset_uv`, and
the 1 MHz gain of the first window alone as `supply_gain_1m_unchopped_db`.

Both decks integrate by the gear method, because with the trapezoidal rule OUT rang after the
ADC's switch edges (the failure note "Ringing in the chop benches"). The residual bench keeps
ngspice's default tolerances and steps of 5 ns at most. The run with CHOP held shows what the
bench resolves: its floor is 0.005 uV at most at the five corners in the sign-off run at 64c2671,
against a row of 0.1 uV.

## Output filter

diffamp and the VREF buffer drive the pins through outfilt, a passive filter of the kind placed
between a SAR ADC and its driver. Both op-amps close their loops at their own outputs, OUT_I and
VREF_I, and diffamp's REF resistor takes VREF_I, so no DC current flows in the filter's resistors
and the filter adds no gain error. The ADC sees a capacitive source.

| element | value | drawn as |
|---|---|---|
| RF, OUT_I to OUT and VREF_I to VREF | 3 kOhm each | two res_high_po segments of 1.41 x 5.44 um a line, the four in one row with a dummy at each end |
| CD, OUT to VREF | 20.4 pF | six stacked MIM sites |
| CG, OUT to VSS and VREF to VSS | 13.6 pF each | four stacked MIM sites a line |

A stacked site is a cap_mim_m3_2 unit of 29 um over a cap_mim_m3_1 unit of 29 um (1.70 pF
each), with the middle plate (met4) on OUT, or on VREF in the VREF line's CG sites. CD passes
OUT - VREF with a corner of 1/(2 pi 2RF (CD + CG/2 + 1 pF)), 0.88 MHz at tt, and holds ten
times the ADC's 2 pF, so that a sample's charge moves OUT - VREF by under a tenth of its change
since the last sample. CG sets a common-mode corner of 1/(2 pi RF (CG + 2 pF)), about 3.4 MHz,
because each pin keeps the common part of the two op-amps' ripple, and the ADC's two sampling
switches turn it into a difference where they conduct unequally at the ends of the swing.

The supply path above 1 MHz depends on the output level, so the psr bench reads it with the bridge
balanced and with OUT - VREF set to +0.5 and -0.5 V by a clean source in series with INP. An
unbalanced bridge would move its true signal with VDD, which is the sensor's ratiometric output
and not the IP's supply path. At each level the bench reads OUT - VREF at the pins and the
difference of the ADC's two sampling capacitors with both switches closed, and prints the highest
supply gain from 1 to 100 MHz for each, and the highest ripple of OUT and of VREF alone from 10 to
100 MHz. The rows of the project's own hold each of the six figures to -30 dB at every corner and
over the mismatch samples of supply_gain_1m_mismatch. In the sign-off run at commit e940f39 the
worst is -35.0 dB at the pins (ff_hot, +0.5 V) and -33.9 dB at the capacitors (ss_cold, +0.5 V),
and over mismatch -33.4 and -32.0 dB. At the crossing ss_cold_rc_low the capacitors read -28.0 dB
at +0.5 V, a row on signoff/pending (section Results). At 1 MHz the filter passes OUT_I - VREF_I
to the pins 2.6 to 5.1 dB down, and the specification's row moves from -41.7 dB (commit 64c2671)
to -43.6 dB worst (ff_hot).

A corner of 0.9 MHz is a compromise between the attenuation at 10 MHz and the spread of the corner
with the resistor and capacitor corners, which outfilt's own row holds within 0.6 to 1.5 MHz
(section Layout). RF of 4 kOhm put the corner at 0.53 MHz at ss_hot (`signoff sim` of the corner
bench on the schematic at commit 0bf5eff). The other remedy, a smaller supply path in diffamp's
output stage at the top of the swing, was not taken, because the filter alone meets every supply
row and diffamp stays as drawn and signed off. The op-amps now slew into the filter's capacitance
through RF: in `signoff sim signoff/tickbridge.toml slew` at commit e940f39 diffamp's rising edge
is 1.1 V/us at ss_cold, where it was 13.0 V/us into the ADC alone at commit c750612, and every
settling row is met with the filter in place.

## Global-chop sequencer

chopseq (rtl/chopseq.sv) runs the global chop from the SoC's clock that makes the ripple. On a
rising edge of start it latches its configuration and checks it, lowers PD, waits for wake-up and
takes N pairs of ADC samples, toggling CHOP between the two samples of each pair. It sums
(D0 - D1)/2 into result and (D0 + D1)/2 into offset, raises PD after the last sample and asserts
done once both sums are complete. It is synthesisable SystemVerilog for the SoC's 1.8 V digital
domain and is delivered as RTL and as a block routed on sky130hd. The macro does not contain it.

| port | direction | description |
|---|---|---|
| clk, rst_n | input | the SoC clock that makes the ripple, and an asynchronous reset, active low |
| start | input | a rising edge starts one measurement, and is ignored while one runs |
| cfg_period[7:0] | input | clock cycles a ripple period, 4 to 255 |
| cfg_wait[7:0] | input | t_chop, in ripple periods |
| cfg_wake[7:0] | input | wake-up wait after PD falls, in ripple periods |
| cfg_pairs[8:0] | input | N, the number of pairs, 1 to 255 |
| adc_valid, adc_data[15:0] | input | the ADC's conversion done, and its code in two's complement |
| pd, chop | output | to the front end's PD and CHOP pins |
| adc_start | output | one-cycle strobe, sample now |
| result[25:0] | output | sum over the N pairs of (D0 - D1)/2, two's complement with one fractional bit |
| offset[25:0] | output | sum over the N pairs of (D0 + D1)/2, in the same format |
| done, error | output | sums ready, and measurement refused or abandoned, each held until the next start |

The ports are declared unsigned, because OpenSTA rejects a signed top-level port, and the logic
takes adc_data as signed. The ADC's width is the parameter ADC_WIDTH (16), and the sums are
ADC_WIDTH + 10 bits wide, so no sum can wrap at N = 255 with full-scale codes of either sign.
result / 2 / N is G (INP - INN) in codes, with every op-amp's offset removed, and offset / 2 / N
is that offset.

### Sequence

The SoC sets the configuration and raises start. Then:

1. The configuration is latched and checked with PD still high, for up to 640 cycles.
2. PD falls. After cfg_wake periods adc_start takes D0 with CHOP low.
3. Once adc_valid has come and the code is summed, CHOP toggles, and after cfg_wait periods
   adc_start takes D1.
4. The next pair starts in the polarity of the last sample, so the pairs alternate their order
   (D0 D1, then D1 D0), and a drift that is linear in time cancels over each two pairs.
5. PD rises with the last adc_valid, and done rises about 26 cycles later, when the sums are
   complete.

Every CHOP edge, every adc_start and the fall of PD land on the clock edge that ends the fourth
cycle of a ripple period counted from start (phase K + 1 with the fixed count K = 3). D0 and D1
are therefore always a whole number of ripple periods apart, whatever the wait and the ADC's
latency. Each wait lasts its count of periods and at least 640 cycles, which is 20 us at the
fastest clock of 32 MHz and covers the worst t_chop and wake-up of the results table. The sums are
formed bit-serially, one bit a cycle, so a CHOP toggle and the next pair each wait for the sum of
the sample before. adc_data is read in the cycle in which adc_valid is high.

A configuration is refused with error asserted, PD left high and no adc_start, for N of 0 or
above 255, a period of 3 cycles or fewer, or a wait or wake-up shorter than 640 cycles. The last
is found by counting cycles over the shorter of the two waits, never by multiplying a count of
periods by the period, which would put two multipliers in the block. An ADC that gives no
adc_valid within 256 cycles of adc_start abandons the measurement with error asserted and PD
raised. PD always rises after the last sample, and a start that is held high starts no other
measurement. The Tick-Bridge architecture (section Global-chop sequencer) keeps PD low while
start is held, for measurements back to back, and that is not built.

For the modem's 1 MHz ripple and a 32 MHz clock the configuration is:

| field | value | reason |
|---|---|---|
| cfg_period | 32 | 32 MHz over 1 MHz |
| cfg_wait | 20 | 20 us, 640 cycles, above the worst t_chop of 12.6 us (ss_hot) |
| cfg_wake | 20 | 20 us, above the worst wake-up of 11.2 us (ss_hot) |
| cfg_pairs | N | 1 to 255 |

A measurement then takes about 40 + 22 N us when the ADC answers within a few cycles, so that
its latency and the 26 cycles of the sum fit in one ripple period. A slower ADC adds up to two
ripple periods a pair.

### Verification

| bench | runs | figures |
|---|---|---|
| chopseq_bench | tb/run.py: tb/chopseq_tb.sv in Icarus Verilog, with the real-number model of the front end (tb/frontend_model.sv) and an ideal ADC (tb/adc_model.sv) | `cases`, `failures` |
| cosim_chop | benches/cosim_chop.sp: the sequencer in d_cosim with the front end on its extracted cells, at tt | `samples`, `result_mismatch`, `offset_mismatch`, `code_mismatches`, `spacing_mismatches`, `gain_error_pct` |
| chopseq_flow | flow/run.py: the OpenROAD flow scripts on sky130hd, then OpenSTA at each corner | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, `drc_violations`, `antenna_violations`, `cell_area_um2`, `design_area_um2`, `core_area_um2`, `flip_flops` |

The real-number model gives OUT - VREF as G (INP - INN), with its sign set by CHOP, plus an
offset of 150 mV and the 10 mVpp square ripple of the bench fixture at the worst supply gain at
1 MHz (-43.6 dB, ff_hot). After each CHOP toggle and after PD falls it settles with one time
constant taken from t_chop (12.6 us to 0.01 %) and wake-up (11.2 us to 0.1 %), both at ss_hot. Its
gain is 32 less the gain error at tt (0.55 %). Every parameter is from the sign-off run at commit
e940f39. The ADC model quantises to 16 bits over 1.8 V and answers after 20 cycles. The testbench
has 32 cases, and each prints one line:

- results at six inputs from zero to ±22 mV against G (INP - INN), within half a code and 0.1 code
  of settling a pair, with the offset removed and the offset itself within the ripple's size;
- both signs of full scale at N = 255 and at N = 5, where the sums must equal bit for bit those of
  the codes that the ADC sent;
- each refused configuration (N of 0, 256 and 511, a period of 3 and 0, a wait or wake-up of 0
  and of 19 periods of 32 cycles), a wait of exactly 640 cycles that is accepted, the ADC time-out,
  a start during a measurement and a reset in the middle of one;
- over every measurement: the sums against the codes, every event on the same phase of the
  period, the order of the pairs, each wait against its periods and the floor from the bench's
  own time stamps, PD high at the end and after every error, done and error held, and no unknown
  output at any clock edge after reset, which Icarus, being four-state, can see.

The co-simulation runs two pairs at tt with the aggressor on and OUT - VREF near ±0.45 V
(imb = 0.45/32/VDD). The sequencer is built by `make cosim` (`ngspice vlnggen`, which runs
Verilator) into build/cosim/chopseq_cosim.so. ngspice 45's Verilator shim reads an output port
through a 32-bit mask, so a port wider than 32 bits returns wrong upper bits. The wrapper
tb/chopseq_cosim.sv therefore has one input vector and two output vectors (status with result,
and offset), and tb/build_cosim.sh checks their order in the generated port table. PD and CHOP
reach the pins from dac_bridge outputs through the fixture's 1 kOhm with 1 ns edges. The ADC is
made of ngspice's own elements: an ideal two-stage sample and hold of the difference of the
fixture's two sampling capacitors, which track throughout, opens on adc_start, B sources quantise
the held voltage, and a register of XSPICE flip-flops loads the code two cycles later and answers
with adc_valid after four (failure note "Codes lost on the way into the co-simulated
sequencer"). The post reads the codes, the held voltages and the instants of adc_start from the
raw file.

The flow (`make flow`, flow/config.mk) synthesises with ABC's area script, Han-Carlson adders and
the state register in the RTL's encoding (Yosys's -nofsm), and repairs at a slow and a fast
Liberty corner: ss at 1.60 V and -40 C, and ff at 1.95 V and -40 C. The kit has no library at
1.62 and 1.98 V, so the nearest outside the supply range are taken. At 1.60 V the block is slower
cold than at 100 C. The SoC has 30 % of the 31.25 ns cycle at every input and output, counted
from the mean clock arrival at the block's registers, and rst_n is an asynchronous input bounded
to one cycle (failure note "Sequencer port hold at the clock tree"). flow/run.py reads the final
database and its parasitics in OpenSTA with one corner loaded at a time and a derate of 5 % each
way, and counts the detailed router's violations and check_antennas. The routed block is
doc/chopseq_layout.png, drawn by `python3 flow/run.py build/flow --png doc/chopseq_layout.png`.

### Results

From `signoff run signoff/tickbridge.toml` at commit 691db93:

| figure | limit | value |
|---|---|---|
| testbench cases failed, of 32 | 0 (own) | 0 |
| co-simulated samples | 4 (own) | 4 |
| co-simulated result and offset against the sums of the run's codes | 0 (own) | 0 and 0 |
| co-simulated codes further than half a code from their held voltage | 0 (own) | 0 |
| co-simulated pairs not a whole number of ripple periods apart (1 ns) | 0 (own) | 0 |
| co-simulated chopped gain error, % | ±2 (own) | -0.58 |
| setup slack at 32 MHz, slow / fast, ns | positive (own) | 16.43 / 20.05 |
| hold slack, slow / fast, ns | positive (own) | 0.384 / 0.108 |
| router DRC and antenna violations | 0 (own) | 0 and 0 |
| cells after synthesis, um2 | 5,000 (own) | 6,686, unmet |
| core, um2 | 10,000 (own) | 9,372 |
| placed cells, taps and buffers included, um2 | | 7,846 |
| flip-flops | | 140 |

The run ends in SIGNOFF OPEN, because chopseq_cell_area is unmet, and meets the other 70 of its
71 rows. Each of its four planted faults is caught, among them chopseq_pairs_not_alternated
(tests/faults/), a slip that sends the sequencer from the second sample of a pair back to the
CHOP toggle, so every pair runs D0 D1. Its testbench then fails the cases pair_order and
wait_lengths. In the co-simulation each code lies within 0.23 of a code of its held voltage, and
D0 and D1 of both pairs are 21.000 us apart. The chopped gain error of -0.58 % is near the gain
bench's 0.55 % at tt rather than the chop bench's 0.38 %. The co-simulated ADC reads the
capacitors while their switches track, so its samples carry no hold step, which may account for
the difference. That was not checked.

The Tick-Bridge architecture budgets about 5,000 um2 of cells (section Global-chop sequencer),
for some 90 flip-flops and two 25-bit adders. The first synthesis gave 8,105 um2 with 124 flip-flops and two 26-bit parallel adders, and the
committed sequencer, with bit-serial sums and one counter for the waits and the sum's bits, has
140 flip-flops in 6,686 um2. The flip-flops alone take 3,705 um2, because the sums (52), the held
code (16), the latched configuration (32) and the counters (26) must each be stored. The row is
unmet and on signoff/pending, with the three attempts in failure notes ("Sequencer cell area,
first synthesis", "bit-serial sums" and "shared counter"). The core of 9,372 um2 holds its own
budget of 10,000 um2.

## Layout

Every cell is drawn by a short klayout.db script under layout/ on unit devices from the kit's
Magic generators, and layout/draw.py holds the steps that the scripts share (the units, vias,
straps, labels, and the op-amp column that diffamp and vref both use). Each cell has an analog
configuration of its own under signoff/, whose run checks it with the kit's KLayout deck and
Magic's full rules for DRC, with Magic and netgen for LVS, extracts its capacitance and holds the
cell's own rows on that extraction. The front end's configuration lists exactly these five cells,
each with its layout, so that every one of its benches simulates the five extractions.

| cell | contents | matching | size, um | its own rows, worst of four corners |
|---|---|---|---|---|
| inamp | chopper, in1, in2, gainnet | the 64 string segments in order in one row with a dummy at each end; the half of in2 (op-amp, select gates, feed-forward capacitor) drawn once and placed mirrored about the string's axis for in1; input pairs and pmos loads ABBA ABBA; feed-forward and Miller capacitors in equal units | 420.9 x 333.0 | phase margin of in1 / in2 at gain 32, 106.8 / 111.0 deg, and at gain 8, 83.8 / 85.8 deg; in phase and in anti-phase (own), 60.6 and 100.3 deg at gain 32, 60.2 and 117.1 deg at gain 8 (55) |
| vref | divider, 8 pF filter, VREF buffer | divider in one row with a dummy at each end, MID screened by VSS and kept from VDD wiring | 150.1 x 230.5 | phase margin of the buffer, 64.2 deg (55) |
| bias | reference diode, mirrors, cascodes, filters, PD switches | nmos mirror units interdigitated in one row with dummies, pmos pair ABBA, filter capacitors on return rails of their own | 109.2 x 111.9 | output currents against nominal (own): IB_DIFF -3.0 %, IB_VREF -3.1 %, tail unit -2.4 % (±5 %); VDD current in PD (own) 0.031 nA at tt (10 nA), 2.7 nA (200 nA) |
| diffamp | opamp_p, gain resistors and shunts | four gain resistors and two shunts as twelve segments in one common-centroid row with dummies, pair ABBA ABBA | 141.5 x 127.6 | phase margin alone, 60.3 deg (55) |
| outfilt | RF, CD and CG of the output filter | the four RF segments in the order RO1 RR1 RR2 RO2 in one row with a dummy at each end; 14 equal stacked MIM sites in two columns, OUT and VREF run as a pair of trunks between them | 89.4 x 222.0 | differential corner (own), 0.685 MHz at ss_hot and 1.117 MHz at ff_hot (0.6 to 1.5 MHz) |

The figures come from `signoff run` on signoff/inamp.toml, vref.toml, bias.toml and diffamp.toml
at commit 64c2671 and on signoff/outfilt.toml at commit e940f39 (each SIGNOFF PASS). The first
four cells' sources are the same at both commits. Limits are in parentheses, and "own" marks a row of the
project's own. Each op-amp's loop is broken at its output with its next stage's load in place:
inamp's at OUT1 and OUT2, which leave the cell apart from the string ends END1 and END2 and are
joined to them in the top level, and the buffers' between OUT and SENSE. Schematics carry no
estimated wire loads, since every cell is drawn. MIM capacitors above 30 um a side are split into
equal units in the schematic as in the layout (XCC of opamp_n into two 29.64 um units, each
feed-forward capacitor into four 24.905 um units), and the 150 um filter resistor of bias into six
24 um segments.

![inamp layout](doc/inamp_layout.png)

![diffamp layout](doc/diffamp_layout.png) ![vref layout](doc/vref_layout.png) ![bias layout](doc/bias_layout.png) ![outfilt layout](doc/outfilt_layout.png)

outfilt's corner is read by benches/outfilt_corner.sp, which drives OUT_I and VREF_I in
anti-phase at mid-supply with 2 pF on each pin. Its extraction holds 2.18 pF of wiring, mostly at
the edges of the stacked plates (0.88 pF from OUT to VREF), which lowers the corner by about 4 %
from the schematic's. The planted fault outfilt_upper_plates_floating leaves out the met5 strap of
the stacked site, so that every cap_mim_m3_2 unit floats, and the corner row catches it at
2.13 MHz (ff_hot). The cell is 19,854 um2, against the 12,000 um2 that the plan budgets for the
filter: the 14 sites hold 47.6 pF where the plan counted 44 pF, each needs a 31.5 um pitch for
the spacing of its capm2 and met5 to the next site, and the RF row takes a column of its own.

### Macro

![tickbridge macro](doc/tickbridge_layout.png)

layout/macro.py places inamp below a routing channel and bias, vref, diffamp and outfilt in a
row above it, with outfilt at the right end next to the pins OUT and VREF. Each port of a cell rises on a via stack to met4 and drops on met4 to a met5 track of its net
in the channel, and the script stops with an error where a drop would cross another net's or run
over a cell's met4 or MIM plate. OUT1 and END1 (OUT2 and END2) join on one track that runs to
diffamp's INP (INN), diffamp's OUT and SENSE join on the track of OUT_I with outfilt's OUT_I, and
vref's VREF and SENSE on that of VREF_I together with diffamp's REF and outfilt's VREF_I. Only
outfilt's OUT and VREF reach the pins. The tracks of the pins run out to the macro's edge.
`make layout` writes build/layout/tickbridge.gds and then Magic writes build/layout/tickbridge.lef
from it (`port makeall` on the pin labels, then `lef write -hide`): the macro's size, each pin on
met5, and the rest of the metal as one obstruction a layer.

The macro is 558.3 x 679.5 um, 0.379 mm2 with its 10 um margin (0.305 mm2 before the output
filter), and its extraction holds 8.51 pF of wiring capacitance, of which the five cells hold
7.74 pF. Its own configuration, signoff/macro.toml, runs DRC, LVS, extraction and the LEF check
on the whole macro, and the front end's psr, gain and step decks on its extraction. In its run at
commit e940f39 (SIGNOFF PASS) the supply gain at 1 MHz is -43.4 dB worst (ff_hot, limit -30 dB),
the gain error 0.76 % (ff_hot, 2 %) and the settling 9.5 us (ss_hot, 15 us).

| pin | edge | met5 track, y, um |
|---|---|---|
| INP | left | 360.6 to 362.2 |
| INN | left | 363.8 to 365.4 |
| CHOP | left | 367.0 to 368.6 |
| SEL8 | left | 370.2 to 371.8 |
| SEL32 | left | 373.4 to 375.0 |
| PD | left | 386.2 to 387.8 |
| VSS | left | 389.4 to 393.4 |
| VDD | left | 395.0 to 399.0 |
| IBIAS | left | 400.6 to 402.2 |
| VREF | right | 416.6 to 418.2 |
| OUT | right | 419.8 to 421.4 |

## Results

Every figure of the front end comes from `signoff run signoff/tickbridge.toml` at commit e940f39
(SIGNOFF PASS), unless its row names another commit, which simulates all five cells from their extracted layouts (Magic, capacitance
only). The same command at commit 691db93, which adds the sequencer's rows, gave the same value
for each of the 589 figures of that run in spec/values.csv, and ends in SIGNOFF OPEN on the
sequencer's cell area alone (section Global-chop sequencer). The run at commit b47af0a adds the
modes bench's select changes at full scale and their row, and ends in SIGNOFF OPEN on the same row
(71 of 72 rows met, 4 of 4 faults caught, 844 s for the rows). doc/datasheet.rst is generated from
it and gives each row with its limit. Against the datasheet of the run at 691db93 it differs only
in the recovery rows of the modes bench, and every value of every other row is the same. The
figures of each cell alone and of the macro are in the section Layout, from the runs of their own
configurations. The slew rates come from `signoff sim signoff/tickbridge.toml slew --samples 0`
at commit e940f39, because no row uses that bench and the sign-off leaves it out.
Mismatch columns give the worst of 10 fixed-seed samples at each of the four locked corners (40 in
all), and for the residual offset at each of the five corners (50 in all). Corners: tt is tt,
1.8 V, 27 C; ss_cold is ss, 1.62 V, -40 C with resistors and capacitors high; ss_hot is ss,
1.62 V, 85 C, high; ff_hot is ff, 1.98 V, 85 C, low; fs_1v98_hot is fs, 1.98 V, 85 C, typical, a
crossing kept as a corner of the project's own. "own" marks a row of the project's own. Every
figure is in the normal mode (PD low, CHOP low) unless its row names a mode.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | fs_1v98_hot | mismatch, worst |
|---|---|---|---|---|---|---|---|
| supply gain at 1 MHz, dB | -30 | -45.7 | -48.0 | -46.6 | -43.6 | -45.8 | -37.7 |
| highest supply gain from 1 to 100 MHz at the pins, balanced / +0.5 V / -0.5 V, dB | -30 (own) | -45.6 / -38.6 / -41.1 | -48.0 / -42.6 / -44.0 | -46.6 / -40.1 / -42.9 | -42.5 / -35.0 / -38.2 | -45.1 / -38.0 / -41.2 | -37.7 / -33.4 / -34.4 |
| the same at the ADC's sampling capacitors in track, dB | -30 (own) | -45.6 / -39.2 / -41.8 | -50.0 / -33.9 / -39.5 | -46.7 / -40.4 / -44.8 | -42.5 / -35.0 / -38.3 | -45.2 / -38.1 / -41.4 | -34.5 / -32.0 / -34.4 |
| highest ripple of OUT alone from 10 to 100 MHz, balanced / +0.5 V / -0.5 V, dB | | -39.7 / -34.4 / -39.7 | -40.3 / -35.2 / -42.3 | -41.8 / -37.6 / -41.7 | -38.0 / -33.0 / -36.2 | -40.7 / -36.3 / -39.3 | -36.7 / -31.9 / -34.8 |
| highest ripple of VREF alone from 10 to 100 MHz, balanced / +0.5 V / -0.5 V, dB | | -40.3 / -37.1 / -41.3 | -41.2 / -37.7 / -43.5 | -42.5 / -40.1 / -43.0 | -38.4 / -35.8 / -38.2 | -41.3 / -39.1 / -41.1 | -37.7 / -35.1 / -37.5 |
| output filter at 1 MHz, OUT - VREF over OUT_I - VREF_I, dB | | -3.7 | -4.7 | -5.1 | -2.6 | -3.8 | |
| supply gain at 1 MHz, model, dB | -30 (own) | -45.9 | -48.6 | -47.2 | -43.3 | -45.4 | |
| model minus transistors at 1 MHz, dB | 3 | 0.15 | 0.64 | 0.54 | 0.29 | 0.32 | |
| supply gain at 1 MHz from ADC samples, aggressor on, dB | -30 (own) | -46.0 | -43.7 | -47.9 | -43.5 | -45.7 | |
| chopper path at 1 MHz, dB | -55 (own) | |  | |  | | -78.0 |
| input-referred PSRR at 1 kHz, dB | 70 | 96.0 | 94.8 | 97.7 | 98.9 | 96.3 | 80.0 |
| gain error at gain 32, % | 2 | 0.55 | 0.49 | 0.52 | 0.76 | 0.87 | 0.97 |
| gain error at gain 32, model, % | | 0.49 | 0.42 | 0.52 | 0.67 | 0.86 | |
| gain error at gain 8, % | | 0.30 | 0.27 | 0.28 | 0.38 | 0.37 | 0.63 |
| gain error from ADC samples, aggressor on, % | 2 | 0.33 | 0.40 | 0.34 | 0.44 | 0.59 | |
| gain error at select codes 00 and 10 / 01 and 11, % | 2 (own) | 0.31 / 0.56 | 0.27 / 0.50 | 0.28 / 0.53 | 0.38 / 0.79 | 0.37 / 0.91 | |
| gain nonlinearity, OUT - VREF of -0.5 to +0.5 V, % of 1 V | | 0.012 | 0.012 | 0.010 | 0.026 | 0.035 | |
| highest / lowest OUT - VREF within 1 % of the gain, V | 0.5 / -0.5 (own) | 0.75 / -0.75 | 0.68 / -0.69 | 0.65 / -0.64 | 0.74 / -0.79 | 0.68 / -0.70 | |
| input noise 10 Hz to 10 kHz, uVrms | 10 | 4.87 | 4.47 | 5.43 | 5.22 | 5.18 | |
| input noise 10 Hz to 10 kHz, model, uVrms | | 4.84 | 4.42 | 5.39 | 5.20 | 5.15 | |
| input noise 10 Hz to 10 kHz, chopped, model estimate, uVrms | | 1.20 | 1.07 | 1.40 | 1.34 | 1.34 | |
| phase margin in1 / in2, gain 32, deg | 55 | 111 / 114 | 111 / 113 | 112 / 115 | 106 / 111 | 109 / 113 | |
| phase margin in1 / in2, gain 8, deg | 55 | 89 / 90 | 94 / 95 | 92 / 93 | 84 / 86 | 86 / 88 | |
| phase margin of diffamp in the front end, deg | 55 | 69.6 | 76.6 | 72.5 | 61.8 | 67.3 | |
| phase margin of the VREF buffer, deg | 55 | 79.1 | 89.3 | 84.7 | 67.6 | 77.3 | |
| common-mode loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 69 / 69 | 79 / 78 | 74 / 73 | 60 / 60 | 65 / 65 | |
| differential loop of in1 and in2, gain 32 / 8, deg | 55 (own) | 104 / 125 | 115 / 122 | 107 / 127 | 100 / 117 | 103 / 123 | |
| settling to 0.1 % of 0.5 V, us | 15 | 7.4 | 8.5 | 9.5 | 6.8 | 7.9 | |
| slew rate in1 and in2, rise / fall, V/us (e940f39) | | 3.6 / 3.0 | 3.1 / 2.6 | 3.1 / 2.7 | 3.9 / 3.4 | 3.5 / 3.1 | |
| slew rate of diffamp, rise / fall, V/us (e940f39) | | 1.3 / 15.4 | 1.1 / 13.7 | 1.2 / 13.2 | 1.5 / 17.1 | 1.3 / 15.2 | |
| slew rate of the VREF buffer, rise / fall, V/us (e940f39) | | 0.9 / 4.4 | 0.8 / - | 0.9 / 3.9 | 1.0 / 5.1 | 1.0 / 4.6 | |
| supply current, uA | 400 (tt) | 272 | |  | |  | |
| recovery after power-up and select changes, OUT - VREF near 0.1 V at gain 32, us | 15 (own) | 5.6 | 6.2 | 7.0 | 5.2 | 6.0 | |
| recovery after a change between gains 8 and 32, OUT - VREF at ±0.5 V at gain 32, us (b47af0a) | 15 (own) | 7.1 | 8.2 | 9.2 | 6.6 | 7.6 | |
| least Vds - Vdsat, switches and dummies excepted, mV | 50 (own) | 80 | 69 | 80 | 85 | 67 | |
| chopper gate on resistance, worst gate, Ohm | 1000 (own) | 61 | 273 | 157 | 40 | 56 | |
| input offset, mean and 3 sigma, mV (stretch) | 10 | |  | |  | | -0.11 and 4.52 (20 samples, tt) |
| input offset, systematic and 3 sigma, model, mV | | -0.001 and 3.69 | |  | |  | |
| VDD current in power-down, reference off, nA | 100 (own, tt), 2000 (own) | 2.6 | 0.30 | 11.2 | 694 | 1564 | |
| wake-up to 0.1 % of 0.5 V, us | 20 (own) | 9.0 | 10.2 | 11.2 | 8.2 | 9.5 | |
| recovery after PD pulses across CHOP and select changes, us | 20 (own) | 8.6 | 9.8 | 10.8 | 7.9 | 9.1 | |
| chopped residual offset, input-referred, uV | ±1 (own) | -0.0011 | -0.0035 | -0.0056 | 0.0004 | -0.0019 | mean -0.0049, mean ± 3 sigma within -0.161 and +0.127 (ss_cold) |
| residual floor, CHOP held, uV | 0.1 (own) | 0.0018 | 0.0035 | 0.0060 | 0.0005 | 0.0025 | |
| chopped gain error, % | 2 (own) | 0.38 | 0.39 | 0.39 | 0.54 | 0.73 | |
| t_chop, 0.01 % of a 1 V step, us | 20 (own) | 9.8 | 11.2 | 12.6 | 9.1 | 10.5 | |
| chopped supply gain at 1 MHz, unlocked pairs, dB | -30 (own) | -45.7 | -52.8 | -46.7 | -43.6 | -45.7 | |

Each slew rate is read where its edge is slew-limited by the bench's own test: the rates over the
two halves of the part of the step read differ by at most 16.3 % (ss_hot), against the 25 % that
the measurement accepts. The VREF buffer's falling edge fails that test at ss_cold (29 %), so the
table gives no rate there. diffamp and the VREF buffer rise at about a tenth of their earlier
rate, because they now charge the filter's capacitance through RF. The nonlinearity and the swing
come from the swing bench, which runs at the corners only, so they have no mismatch figure.

The ADC's sampling switch adds about 0.26 % to the gain seen in its held samples, because its hold
step depends on the signal (-0.83 mV at OUT - VREF of -0.23 V, +0.36 mV at +0.23 V, tt, in runs of
the main deck with no ripple on commit c2a888d), so the gain error from ADC samples reads below
that of the gain bench. The same hold
step carries a 1 MHz part of its own. Both are properties of the ADC load, not of the IP. At
ss_cold the chopped supply gain reads 4.9 dB below the psr bench's -48.0 dB, and the unchopped
samples of the same run read the same -52.8 dB, so the difference lies in the sampling and not in
the chopper. The main bench's samples, on another ADC clock, read -43.7 dB there.

In power-down every current source has zero gate drive, and what the IP draws is subthreshold
leakage, which rises by close to three decades from tt to fs_1v98_hot. With the SoC's reference
on, the IP's own current is within 0.3 % of the figure with it off at every corner (2.598 nA at
tt), because the reference's 10 uA flows to VSS and is not drawn from VDD_IP. The chopped residual
offset at every corner is of the size of the floor of the run with CHOP held, which is the bench's
own settling from the operating point: at most 0.006 uV against a floor of at most 0.006 uV. Its
spread over mismatch is largest at ss_cold (3 sigma of 0.144 uV), against at most 0.005 uV at the
other four corners. Over the 50 mismatch samples the offset that the chop removes, (D0 + D1)/2, spreads from
-3.2 to +3.7 mV. The chopped supply gain agrees with that of the unchopped samples of the same run
within 0.01 dB, since the chopper does not reverse the ripple. The chopped noise is an estimate of
the model from the .noise density of each source, weighted by the transfer of (D0 - D1)/2 with D0
and D1 20 us apart, because ngspice's devices make no noise in a transient.

Both stretch rows are met. From 1 to 100 MHz the supply gain at the pins stays at or below
-35.0 dB at every corner and output level (section Output filter), where the front end without
the filter reached -8.0 dB at 100 MHz at ss_cold. The model's offset spread comes from 20 copies
of each op-amp in one deck, and is 0.82 times the 3 sigma of the 20 whole-circuit samples of the
offset bench. The crossings of the supply, temperature and process ranges are recorded in
doc/crossings.rst from `make crossings` at commit 1635149 on the five extracted cells. Every row
is met at each of them but one: at ss_cold_rc_low (ss, 1.62 V, -40 C, resistors and capacitors
low) the supply gain at the ADC's capacitors with OUT - VREF at +0.5 V reads -28.0 dB at 7 MHz
against -30 dB (failure note "Supply gain at the ADC's capacitors at the crossing
ss_cold_rc_low"). `signoff/pending` lists that row, the output filter's drawn area (19,854 um2
against the plan's budget of 12,000 um2) and the sequencer's cell area (6,686 um2 against about
5,000 um2, section Global-chop sequencer).

## Model

tickbridge/model.py holds the instrumentation amplifier's equations, and the command bench
`model` (tickbridge/characterise.py) gives them their parameters at each corner from block
simulations through the corner's models and the run's netlists. bias and vref are simulated from
the run's netlists, their extractions in the sign-off. The blocks inside the drawn cells (opamp_n,
opamp_p, opamp_vref, gainnet and the chopper) are simulated from their schematics, since an
extracted cell is flat and its parts can't be run apart. Each op-amp is simulated open
loop under its next stage's load, and is kept as a linear three-port: its output and the current
of each input, per volt on either input and per volt of supply, over 10 Hz to 100 MHz, with its
output impedance from a current run. The same deck gives the output filter's differential
transfer from OUT_I - VREF_I to OUT - VREF into the ADC's 2 pF, its input admittance at one input
with the other held, the VREF divider's transfer from VDD,
the string ratio at both gains, the gate resistance, the resistance of a diffamp segment, each
op-amp's systematic offset, its input noise from .noise, and the spread of its offset over 20
copies that draw their own mismatch.

From these the model gives:

- the gain error, as the string ratio times the loop gain of in1 and in2 (under the half-string
  load) times diffamp's gain, solved from its nodal equations;
- the input offset, in1 less in2 plus diffamp's op-amp times 3/G, with the spreads added in power;
- the input noise density, from the two input op-amps, the gates, the string and diffamp;
- the supply gain, (OUT - VREF)/VDD, as the complex sum of six paths to OUT_I - VREF_I times the
  filter's transfer: the VREF divider through the buffer, the buffer's own supply path, the
  bridge's common mode (half the ripple) through in1 and in2, their own supply path, their
  difference (zero in the model, since in1 and in2 are alike; the mismatch samples of the psr
  bench measure it) and diffamp's own supply path. The last four pass diffamp's nodal equations
  with the op-amp's input currents and output impedance, and the filter's input admittance loads
  diffamp's output and the buffer's.

The bench also runs the whole front end's supply gain on the five extracted cells and prints the
model's figure, the transistors' figure and their difference, held to 3 dB by the row
`model_agreement`. It leaves model_params.json and model_records.json (the supply gain over
frequency and the noise density, the records that are too long for CI) in its run folder.

In the sign-off run at commit e940f39 the model reads 0.15 to 0.64 dB below the transistors at
1 MHz, and within 3.9 dB of them from 100 kHz to 30 MHz at every corner. With the ADC's 2 pF
in place of the filter's input admittance as the load of diffamp and the buffer, the model read
1.95 to 2.47 dB below (sign-off run on commit 0bf5eff with the filter as working-tree changes,
not kept). Its own figures are optimistic because its op-amps are characterised from their
schematics, without the extracted parasitics of the cells that hold them. At 1 kHz, where the
supply gain is near -66 dB, it reads 1.5 to 5.6 dB high, and at 100 MHz 2.0 to 2.9 dB low. Its
gain error is within 0.09 percentage points and its noise within 1.3 % of the transistors at
every corner.

`python -m tickbridge.budget --gain 32 --corner ss` prints each contributor to the gain error,
offset, noise and 1 MHz supply gain, their sum and the limit, with the output filter as a line of
the supply gain between the sum at OUT_I - VREF_I and the figure at the pins, at every corner of the process
(a corner name gives that corner alone). It reads the parameters of the last `signoff run`, or
of its own earlier run in build/model, and otherwise runs the model bench by `signoff sim` and
says so. An unknown corner, a gain other than 8 or 32, or a damaged parameter file ends it with
an error and exit status 2.

## Use

```
make bench CORNER=tt      # one table of measures, a column per corner (all four without CORNER)
make test                 # the tests of the measurement code
make layout               # the five cells, the macro and its LEF, into build/layout/
make plots                # doc/CELL_layout.png of each cell and of the macro (tickbridge)
make extract              # signoff's extraction of each cell and the macro, then each op-amp loop bench on it
make crossings            # each block's shortest bench at the crossings, into doc/crossings.rst
make datasheet            # doc/datasheet.rst and its plots from the last sign-off run
make logic                # the sequencer's testbench in Icarus Verilog
make cosim                # the sequencer's library for the co-simulation deck, into build/cosim/
make flow                 # the sequencer through the OpenROAD flow, into build/flow/
python -m tickbridge.budget --gain 32 --corner ss
```

`make opcheck CORNER=ss_cold` prints each transistor's Vgs - Vth and Vds - Vdsat at OUT - VREF of
-0.5, 0 and +0.5 V. `make signoff` runs the sign-off of the front end. `make bench`, `make signoff`
and `make crossings` need the layout, so `make layout` comes first. `make datasheet` reuses the
run in build/signoff/tickbridge and makes one (layout, then sign-off) when there is none. It
stops when a file that the run read has changed since, so a new layout or netlist needs a new
sign-off first.

## Tools

The project needs ngspice 45, Python 3.11 with its venv module, the SKY130A PDK
under `$PDK_ROOT`, Magic and netgen, a Python with KLayout's module named by `$PYTHON_EXE` (for
the layout scripts), and `signoff`, the sign-off command of this machine. The sequencer needs
Icarus Verilog 13 for its testbench, Verilator 5 with g++ for `ngspice vlnggen`, and Yosys,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for its flow, with GNU time, which the
flow scripts call. The Python packages are
pinned in requirements.txt, and make installs them into build/venv the first time a target needs
them. That venv comes first on the PATH of every recipe, because the post scripts that signoff
runs call python3. signoff runs every bench at the corners and mismatch samples of the locked
limits, judges each figure, and for a drawn cell and the macro runs DRC, LVS, extraction and the
LEF check. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is on the pending list. `.ci/run` installs the packages, runs `make test`, `make
layout` and `make cosim`, then `signoff run` on every configuration in signoff/, the drawn cells first (diffamp,
inamp, vref, bias, outfilt), then the macro and the front end, which simulate their extractions,
and prints `signoff/pending`.

signoff 1.6c renames a probe v(xdut.x1.n) to v(xdut.x1_n) wherever it takes xdut for an instance
of a flat cell, and it takes any instance line that carries a node named like a flat cell for
one. The front end's decks instantiate tickbridge as xdut with its pin VREF, which is also the
name of the cell vref, so signoff renames every probe below xdut into a drawn cell, to a net that
does not exist. No deck of the front end probes below xdut for that reason, and the chopper path
is read by benches/chopper_path.sp, which writes out the top level's five instances (failure
note "Chopper path probes under xdut"). The fault is signoff's and is not mended here.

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
| spice/ | one hand-written subcircuit a block (bias, chopper, opamp_n, opamp_p, opamp_vref, gainnet, vref, diffamp, outfilt), the input stage inamp (chopper, in1, in2 and gainnet) and the top level tickbridge |
| layout/ | a klayout.db script a cell (diffamp.py, inamp.py, vref.py, bias.py, outfilt.py), macro.py, which places them and has Magic write the LEF, draw.py, the drawing steps they share, among them the units made by the kit's Magic generators, and plot.py, which draws doc/CELL_layout.png |
| benches/ | ngspice decks psr, chopper_path, gain, swing, noise, loop, step, slew, idd, main, offset, modes, powerdown, chop_offset, chop and cosim_chop, the bench fixture they share, and the benches of the cells alone: inamp_loop, vref_loop, diffamp_loop, bias and outfilt_corner |
| tickbridge/ | measurement code (raw-file reader, loop gain, settling, slew, sine fit, the post scripts of the benches, the bench table and the operating-point check), the model, its bench characterise.py, the budget command and the datasheet generator |
| tests/ | pytest cases of the measurement code, the operating-point check, the model, the budget, the datasheet, the crossings record and the co-simulation's post, with their decks and netlists in tests/cases/ and the planted faults (four that patch a layout and its schematic alike, among them the output filter's stacked site, two in layouts alone, which LVS catches, and one in the sequencer, whose pairs stop alternating) in tests/faults/ |
| rtl/ | the sequencer chopseq.sv |
| tb/ | the sequencer's testbench, the real-number model of the front end and the ADC model it uses, run.py, which runs it in Icarus Verilog, and the wrapper and build script of the co-simulation library |
| flow/ | the sequencer's OpenROAD flow configuration, its constraints, the hook and report scripts, and run.py, which runs the flow and prints its figures |
| signoff/ | the locked limits, the configurations of the front end, of each drawn cell and of the macro, and the pending list |
| crossings/ | the configuration of the crossings and table.py, which writes doc/crossings.rst |
| doc/ | the datasheet and its plots (generated), the design review table, the crossings record, a note on each design failure met, and the layout plots |
| tools/ | the script that types out the string segments of gainnet |
