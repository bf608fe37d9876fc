Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second reading of
the plan and the specification followed. Each finding below names the failing case, its severity,
the fix taken and the run that covers it. Figures are from the schematic, from ``make bench`` and
``signoff sim ... --samples 10`` at commit 813d561 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The 1 MHz supply paths were added in quadrature in the plan. One ripple drives them all, so
       they add in phase, and the plan's own targets summed to -30.2 dB.
     - blocks supply_gain_1m
     - Budget as a sum of path magnitudes, -35 dB at every corner and sample. The psr bench
       prints the VREF, O1 and O2 common and O1 - O2 shares at 1 MHz.
     - psr at four corners: -40.2 dB worst (ff_hot). Ten mismatch samples at tt: see R2.
   * - R2
     - A GBW mismatch of in1 and in2 turns their common VDD response into a differential one at
       1 MHz, where the differential loop gain is below 1.
     - blocks supply_gain_1m_mismatch
     - One shared tail line for in1 and in2 from the bias block, tails and sinks built from one
       repeated unit, equal Cc.
     - psr samples print o_differential_1m_db and o1_over_o2_1m_pct (-1.1 to +0.6 % in ten
       samples at tt). Open against the path's own -52 dB budget (R11).
   * - R3
     - At ss_cold the diffamp and VREF buffer pairs (pfet_01v8_lvt, threshold near 0.70 V) had no
       tail headroom at mid-supply input, and a pfet_01v8 load left opamp_n's pair 0.1 V.
     - blocks settling and main at ss_cold
     - No cascoded tails. PMOS pairs in weak inversion in wells tied to their sources. Two shunts
       to VSS at the diffamp op-amp inputs. pfet_01v8_lvt loads in opamp_n. The bias reference
       branch uses pfet_01v8_lvt too, since pfet_01v8 needs 1.36 V there (operating point of
       the diode alone).
     - ``make opcheck CORNER=ss_cold`` at OUT - VREF of -0.5, 0 and +0.5 V: 84 mV worst
       (in1 input pair). step, main and psr met at ss_cold.
   * - R4
     - The common-mode loop of in1 and in2 has a feedback factor near 1, and a single Tian break
       mixes it with the differential loop.
     - blocks pm_in1, pm_in2
     - 5 pF feed-forward capacitors, unity-gain compensation. The loop bench also breaks both
       outputs in phase and in anti-phase, at gains 8 and 32, as rows of the project's own.
       The worst corner turned out to be ff_hot, not ss_cold.
     - loop at four corners: common-mode margin 63.6 deg worst (ff_hot, gain 8), differential
       100.8 deg. step prints the 10 mV common-mode step (0.39 mV peak at OUT).
   * - R5
     - Regular-threshold gates at mid-supply reach 20 kOhm at ss_cold, and the feed-forward
       capacitor multiplies gate and tap resistance by the gain.
     - blocks settling at ss_cold
     - nfet_01v8_lvt and pfet_01v8_lvt gates, 80 kOhm string.
     - loop prints the gate resistance from the operating point: 737 Ohm worst (ss_cold).
       step at gain 32: 8.7 us worst (ss_hot).
   * - R6
     - Code 00 opened all four gates and left in1 and in2 open loop.
     - the IP fails in a state the pins allow
     - Decode in gainnet: gain-32 gates on SEL32, gain-8 gates on SEL8 or not SEL32.
     - modes, power-up at 00 then 01, 11 and 10 with 1 ns edges: 6.4 us worst recovery (ss_hot)
       against the project row of 15 us.
   * - R7
     - psrr_1k rests on the diffamp op-amp's CMRR, not on resistor matching.
     - risks psrr_1k
     - Tail in saturation.
     - psr prints cmrr_diff_opamp_1k_db: 72.4 dB worst (ff_hot). psrr_1k 94.0 dB worst.
   * - R8
     - Claim that kind models can't simulate the extracted core.
     - not a fault
     - None.
     - Checked with the core drawn: in the signoff run of commit a3b3f49 the front end's
       netlists take diffamp from its extraction and opamp_p, which vref also uses, from the
       schematic, and signoff's note lists every block but diffamp as simulated from SPICE.
   * - R9
     - The VREF pin feeds the ADC, but no VREF load was specified or simulated. A large external
       decoupling capacitor would put the buffer's output pole near its GBW.
     - risks pm_vref
     - The pin table limits the VREF load to one sampling switch and 2 pF with no external
       decoupling. Every bench carries that load on VREF, clocked in main.
     - loop: pm_vref 65.7 deg worst (ff_hot). main samples VREF through its own switch.
   * - R10
     - Code 11 was expected to give a gain of about 13. The two closed gates short the three
       segments between the gain-8 and gain-32 taps, so the string acts as 58 units around 2.
     - documentation only
     - The pin table gives the gain of code 11 as 22 to 29, set by the gate resistance. No code
       opens the loop.
     - modes at code 11: OUT of 71 to 106 mV for an input near 3.6 mV. Superseded by F2.
   * - R11
     - The pfet_01v8_lvt mirror of opamp_n has a threshold mismatch coefficient of
       10.9 mV um, so the in1 and in2 mismatch path reaches -43.4 dB at 1 MHz in the worst of
       ten samples, against -52 dB budgeted. O1 and O2 also carry the input common mode at
       -5 dB, which the difference amplifier's resistor mismatch lets through (cmrr_1m_db
       49.9 dB in the worst sample).
     - margin on supply_gain_1m_mismatch
     - None yet. The row is met with 6.5 dB to spare.
     - psr, ten samples at tt: supply_gain_1m_db -36.5 dB worst, o_differential_1m_db
       -43.4 dB worst.
   * - R12
     - The shunts of the difference amplifier undo the cancellation of resistor mismatch at
       1 kHz that R7 relied on, so resistor mismatch reaches the 1 kHz supply figure.
     - margin on psrr_1k
     - None needed: common-centroid resistor row in the layout.
     - psr, ten samples at tt: psrr_1k_db 89.0 dB worst, cmrr_diff_opamp_1k_db 68.4 dB worst.
   * - R13
     - opamp_n as a plain two-stage drives about 24 kOhm (string and difference amplifier) and
       reached 58 to 65 dB at ff_hot, a gain error of 1.6 to 3.9 % (block bench outside the
       project bench set).
     - blocks gain_error at ff_hot
     - nfet_01v8_lvt cascodes on the pair and a pfet_01v8_lvt cascode on the output side of the
       mirror. The tail stays uncascoded.
     - gain at four corners: 0.80 % worst (ff_hot).

Review of the first circuit
---------------------------

The first circuit was then read as netlists and decks, and its benches were run at the four
corners and over mismatch at every corner. Figures in this table come from ``signoff run
signoff/tickbridge.toml`` at commit a3b3f49, which simulates the front end with the extracted
difference amplifier and every other block from its schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The main bench clocked the ADC at 500 kHz against 1 MHz ripple, so every sample saw one
       phase of the ripple and the gain from two imbalances cancelled it. Its sample spread read
       0.006 mV with 10 mVpp on VDD.
     - main was blind to the main figure
     - The ADC is clocked at 200/21 MHz (105 ns period, 50 ns hold), so 200 samples span exactly
       21 ripple periods at 200 phases. The ripple's harmonics 3 to 197 fall on other bins. A
       least-squares sine at 1 MHz is fitted to the held samples of OUT - VREF and divided by
       the 1 MHz Fourier component of VDD over the same periods. The gain error comes from
       sample means over whole periods.
     - main prints supply_gain_1m_db, a project row at -30 dB at every corner: -39.9 dB worst
       (ff_hot). At ss_cold it reads -45.7 dB, because the switch's own hold step carries a
       1 MHz part that partly cancels the IP's (OUT - VREF just before each sampling instant
       fits to -41.3 dB, in a run of the main deck on commit c2a888d).
   * - F2
     - Select code 11 closed both gate pairs and gave a gain of 22 to 29, set by the gate
       resistance.
     - undefined gain in a legal state
     - SEL32 takes priority in the decode. The gain-32 gates close on SEL32 high and the gain-8
       gates on SEL32 low, so 00 and 10 give 8 and 01 and 11 give 32, and SEL8 is not decoded.
     - modes prints the gain error at each code, project rows at 2 % at every corner: 0.82 %
       worst (codes 01 and 11, ff_hot). mode_recovery 6.4 us worst.
   * - F3
     - With mismatch at every corner the gain error reached 1.74 % at ff_hot against 2 %. Two
       1.25 kOhm segments of 2.85 x 9.7 um set the gain-32 ratio, with 0.45 % sigma.
     - margin of 0.26 % on gain_error_mismatch
     - Every string segment is one 5.73 x 21.3 um unit, 4.4 times the area. The kit's mismatch
       terms give 0.31 % a segment and 0.22 % for the middle pair, written beside the string.
     - gain_error_mismatch, 40 samples: 1.33 % worst (ff_hot sample 1). The spread of gain32 is
       0.27 % sigma at each corner, the string's 0.22 % with the difference amplifier's
       resistors.
   * - F4
     - slew_v_per_us was the largest slope of a linear 0.5 V settling. No op-amp slews in that
       step.
     - figure named for what it is not
     - The figure is dropped from step. A slew bench steps each op-amp in the whole circuit far
       enough to slew it (0.4 V of input common mode for in1 and in2, 1 V and 0.4 V in series
       with the sense pins of the difference amplifier and the VREF buffer). The slope must be
       flat across the edge, or the measurement fails.
     - slew, ``signoff sim signoff/tickbridge.toml slew --samples 0`` at commit a3b3f49, four
       corners: in1 and in2 2.8 to 4.0 V/us, diffamp 9.7 to 14.7 V/us, VREF buffer 4.6 to
       12.2 V/us.
   * - F5
     - The gain bench gave 31.86 at tt (0.45 %) and the main bench 31.94 (0.19 %), with or
       without the aggressor.
     - two figures of one gain disagreed unexplained
     - None needed in the IP. The ADC switch's hold step depends on the signal: -0.83 mV at
       OUT - VREF of -0.23 V and +0.36 mV at +0.23 V, which adds 0.26 % to the gain in the held
       samples. OUT - VREF just before each sampling instant gives 31.860, as the gain bench
       does (runs of the main deck with no ripple at tt on commit c2a888d). The gain bench now
       prints the gain nonlinearity.
     - gain prints nonlinearity_endpoint_pct, the largest deviation from the line through
       OUT - VREF of -0.5 and +0.5 V in % of 1 V: 0.010 % at tt, 0.041 % worst (ff_hot),
       0.046 % worst over mismatch.
   * - F6
     - opamp_p used m= on the kit's transistors for its mirror units, and copies made with m
       share one mismatch draw.
     - mismatch of the tail, diode and second-stage source not sampled
     - Every mirror unit is a repeated instance.
     - psr and offset mismatch samples: supply_gain_1m_mismatch -35.9 dB worst (ff_hot
       sample 7), offset 2.9 mV at 3 sigma (tt, 20 samples).
   * - F7
     - The drawn difference amplifier costs about 1 dB of supply gain at 1 MHz against its
       schematic, and the stretch row supply_gain_1m_stretch (-40 dB) is missed at ff_hot.
     - stretch row only
     - opamp_p's Miller capacitor cut from 1.8 to 1.35 pF and drawn again, which raises
       diffamp's loop gain at 1 MHz against the VREF ripple, the largest path. The VREF buffer
       keeps 1.8 pF in an op-amp of its own. The trials are in the failure note on the supply
       gain against the stretch limit.
     - ``signoff run signoff/tickbridge.toml`` at commit 8b43734: -41.8 dB at ff_hot with the
       extracted core, pm_diff 60.0 degrees there.
   * - F8
     - At the crossing fs, 1.98 V, 85 C the output cascode XC4 of opamp_n left saturation
       (-8.2 mV of Vds - Vdsat), and the gain error there reached 1.33 %.
     - margin on gain_error at a crossing
     - XM5 narrowed to w=40 and the cascode bias diode XB2 widened to w=8 (XB3 to w=4). The
       crossing is kept as a corner of the project's own (fs_1v98_hot), with a row ``headroom``
       at 50 mV on every corner.
     - ``make crossings`` at commit 793c3d0: 65.2 mV and 0.86 % at fs_1v98_hot. The variants
       tried are in the failure note on the input amplifier output cascode.
   * - F9
     - At the crossing sf, 1.62 V, -40 C the tail of the VREF buffer keeps 38.6 mV of
       Vds - Vdsat against 50 mV, because the kit's sf corner puts the pfet_01v8_lvt threshold
       near 0.75 V there.
     - headroom rule at a crossing; the buffer works (88.7 deg, -42.1 dB at 1 MHz)
     - The VREF buffer's op-amp is opamp_vref, opamp_p's circuit with a pair 1.5 times as wide.
       Two earlier trials (half the bias, a pair twice as wide in opamp_p) cost phase margin at
       ff_hot.
     - ``make crossings`` at commit 3b6cb18: 57.4 mV at sf_1v62_cold. ``signoff run
       signoff/tickbridge.toml`` at commit 8b43734: pm_vref 62.9 degrees at ff_hot.

Review of the second release
----------------------------

The plan's second release (power-down, the chopped input and every block drawn) was read against
the landed circuit before the modes were built. Figures in this table come from ``signoff run
signoff/tickbridge.toml`` at commit 9e6ccba (SIGNOFF PASS), which holds the PD and CHOP pins, the
chopper and the power-down switches, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The loop bench breaks in1 and in2 between each op-amp output and its string end. A flat
       extraction of the input stage joins them, so the bench would keep simulating the
       schematics of opamp_n and gainnet while the phase-margin rows claim the extraction.
     - blocks pm_in1, pm_in2 and the input stage's own rows on its extraction
     - The input stage is drawn as one cell (inamp) that brings each op-amp output and each
       string end out as pins of their own, joined in the top level. Only bias, inamp, vref and
       diffamp become cells of the front end.
     - ``signoff run signoff/tickbridge.toml`` at commit 64c2671 (SIGNOFF PASS): the run's
       netlists folder holds bias, inamp, vref and diffamp, each as its Magic extraction and
       none as a schematic, and the loop bench breaks in1 and in2 at inamp's pins OUT1 and OUT2
       on the extraction: pm_in1 106.8 deg and pm_in2 111.0 deg worst (ff_hot). ``signoff run
       signoff/inamp.toml`` at the same commit holds the same rows on inamp alone.
   * - S2
     - Half the ripple reaches INP and INN as common mode and charges each pair's input
       capacitance through 500 Ohm and a chopper gate. 1 kOhm gates would leave about 300 Ohm
       between the two paths at 3 sigma and about -41 dB at OUT - VREF.
     - risks the 1 MHz supply rows with mismatch and the chopped supply row
     - Gates of 40 um (nfet_01v8_lvt and pfet_01v8_lvt in parallel) for about 270 Ohm at
       ss_cold. The path is budgeted at -55 dB over mismatch, and opcheck prints the on
       resistance of every closed gate.
     - psr prints chopper_path_1m_db in the 40 mismatch samples of supply_gain_1m_mismatch:
       -75.1 dB worst (ss_cold sample 10) against the row of -55 dB. chopper_gate_resistance:
       266 Ohm worst (ss_cold) against 1 kOhm.
   * - S3
     - The ripple is timed by the clocks that also time the ADC, so D0 and D1 sit at fixed ripple
       phases and (D0 - D1)/2 keeps their difference as an offset, estimated from the supply
       gains of the first release at 1.1 uV at tt and 2.1 uV in the worst mismatch sample. Without the aggressor the residual-offset bench reads only solver
       error and can't fail.
     - the residual offset misses 1 uV in ordinary operation
     - D0 and D1 are taken 21 ripple periods apart from an ADC clock locked to the ripple, with
       the aggressor on. The same deck runs again with CHOP held, and its residual is the
       bench's numerical floor, a row at 0.1 uV. Unlocked pairs give the chopped supply gain.
     - ``signoff run signoff/tickbridge.toml`` at commit 6edbcee: chop_residual_offset
       -0.0044 uV worst (ss_hot), floor 0.0044 uV, mean ± 3 sigma of 10 samples at each of the
       five corners within -0.035 and +0.041 uV, chop_supply_gain_1m -41.9 dB worst (ss_hot).
   * - S4
     - The headroom row excepted only the select gates. The chopper gates, the PD switches and
       their inverters conduct at Vds near zero or are off, so the row would read about
       -0.45 V.
     - blocks the headroom row
     - opcheck excepts the transistors gated by logic (PD, CHOP, SEL32 and every inverter
       output that they drive), found from each device's nets, so that a flat extraction reads
       as the schematic does, and leaves out the dummies of the drawn rows. The chopper gates,
       the switches between an input pin and IN1 or IN2, are held to their own row of on
       resistance.
     - opcheck at every corner on the four extracted cells, commit 64c2671: headroom 66.8 mV
       worst (fs_1v98_hot) against 50 mV, chopper gate resistance 273 Ohm worst (ss_cold).
   * - G1
     - The gain bench's swing sweep (161 DC points from -40 to +40 mV, OUT into both rails) ran
       in each of the 40 mismatch samples of gain_error_mismatch, which read only the two-point
       gain.
     - CI time
     - The swing and nonlinearity sweep moved to a bench of its own (swing), run at the five
       corners only, which prints the same figures.
     - Two runs of ``make signoff`` in clean clones with nothing else running on 8 cores:
       12 min 13 s wall and 93 CPU minutes at commit 52f8abe, 5 min 16 s wall and 35 CPU
       minutes at commit 9e6ccba. The gain bench's 45 runs took 74.1 CPU minutes before and
       2.6 after, and the swing bench's 5 runs take 6.6. With the power-down and chop benches
       added, the run at commit 6edbcee took 12 min 28 s wall and 90 CPU minutes, 38 of them in
       the 55 runs of chop_offset (its mismatch samples at five corners). With every cell drawn
       and the macro signed off as well, ``.ci/run`` on a clean clone of commit 9169342, with an
       empty HOME and nothing else running, took 13 min 37 s wall and 87 CPU minutes for all six
       configurations. With the output filter as a seventh, on a clean clone of commit 875868b
       under the same conditions, it took 14 min 3 s wall. With the sequencer's testbench,
       co-simulation and flow in the front end's sign-off, on a clean clone of commit 8431e0a
       under the same conditions, it took 17 min 23 s wall.

Review of the third release
---------------------------

The plan's output filter and sequencer were read against the landed circuit before they were
built. Figures of T1 and T6 come from ``signoff run signoff/tickbridge.toml`` at commit e940f39
(SIGNOFF PASS), which simulates the front end on the five extracted cells, unless a row names
another run. Figures of T2 to T5 come from the same command at commit 691db93, whose verdict is
given below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - CD filters only OUT - VREF. Each pin keeps the common part of the two op-amps' ripple,
       and at OUT - VREF of -0.5 V the ADC's two sampling switches conduct unequally and turn
       common ripple into a difference. A row read with the bridge balanced, where both
       switches sit at VREF, can't see it.
     - defeats the 10 to 100 MHz aim at the ADC
     - CG of 13.6 pF from each pin to VSS, equal on both lines, for a common-mode corner near
       3.4 MHz with RF of 3 kOhm. psr prints each pin's own ripple from 10 to 100 MHz and reads
       the highest supply gain from 1 to 100 MHz at the ADC's sampling capacitors in track as
       well as at the pins, at +0.5 and -0.5 V as well as balanced.
     - supply_gain_hf_adc, _high and _low at every corner: -33.9 dB worst (ss_cold, +0.5 V),
       and over the 40 mismatch samples -32.0 dB (ss_cold sample 2), against -30 dB. Each
       pin's own ripple from 10 to 100 MHz is -33.0 dB at most (OUT, ff_hot, +0.5 V). Not met
       at the crossing ss_cold_rc_low: -28.0 dB at +0.5 V (``make crossings`` at commit
       1635149), on signoff/pending.
   * - T2
     - Waits counted in ripple periods bound no time. With a 4 MHz ripple from a 32 MHz clock,
       a wait of 20 periods is 5 us and leaves part of a 1 V chop step in each sample. A period
       too short for the fixed count never strobes the ADC, and a missing adc_valid stalls the
       sequencer, each with PD low and no done or error.
     - chopped gain error, sleep current, bad configuration unhandled
     - Every wait lasts its count of periods and at least 640 cycles. The configuration is
       latched at start and refused, with error and PD high, for N of 0 or above 255, a period
       of 3 cycles or fewer, or a wait or wake-up under 640 cycles, counted over the shorter
       wait with PD high. No adc_valid within 256 cycles abandons the measurement the same way.
     - chopseq_bench: the refusal cases, the accepted wait of exactly 640 cycles, the ADC
       time-out and the waits of every measurement, from the bench's own time stamps (32 of 32
       cases pass).
   * - T3
     - result and offset were widened by two fractional bits only, so two pairs near full scale
       wrap a 16-bit integer part.
     - wrong results from N = 2 near full scale
     - result and offset are 26 bits, the ADC's 16 plus 8 for N up to 255, a sign bit and one
       fractional bit. N above 255 is refused.
     - chopseq_bench: both signs of full scale at N = 255 and N = 5, each sum equal bit for bit
       to that of the codes sent.
   * - T4
     - t_chop is defined at 100 uV, 3.6 codes of a 16-bit ADC, so a bench whose waits equal
       t_chop misses a one-code check. A co-simulation with a one-code tolerance has no margin
       and, compared with its own samples, can't see a spacing error.
     - the sequencer's rows fail or would have to be loosened
     - The 640-cycle floor covers settling to one code. The co-simulation compares the
       sequencer's sums bit for bit with those of the same run's codes, each code with its held
       voltage in the raw file within half a code, and the instants of D0 and D1 in the raw file
       with whole ripple periods, near full scale.
     - cosim_chop at tt: 4 samples, 0 result and offset mismatches, every code within 0.23
       code, both pairs 21.000 us apart, chopped gain error -0.58 %.
   * - T5
     - The sequencer's area budget of 3,000 um2 was short.
     - the macro's floorplan
     - about 5,000 um2 of cells and 10,000 um2 of core for chopseq, confirmed after the first
       synthesis
     - chopseq_flow: 6,686 um2 of cells with 140 flip-flops, unmet against 5,000 um2 after
       three recorded attempts (the first synthesis gave 8,105 um2 with 124 flip-flops) and on
       signoff/pending, and a core of 9,372 um2, within 10,000 um2.
   * - T6
     - The supply path above 1 MHz depends on the output level, and is largest at OUT - VREF
       of +0.5 V, so a corner near 2 MHz would leave about -28 dB at 10 MHz there.
     - misses the 10 MHz aim at the top of the swing
     - A differential corner near 0.9 MHz (RF of 3 kOhm, CD of 20.4 pF, CG of 13.6 pF), held
       within 0.6 to 1.5 MHz by outfilt's own row. RF of 4 kOhm put it at 0.53 MHz at ss_hot
       (signoff sim of the corner bench on the schematic at commit 0bf5eff).
       Every supply row of the filter is read at +0.5, 0 and -0.5 V, the level set by a clean
       source in series with INP. diffamp's output stage is unchanged.
     - supply_gain_hf_pins, _high and _low at every corner: -35.0 dB worst (ff_hot, +0.5 V),
       and over mismatch -33.4 dB (ff_hot sample 2). ``signoff run signoff/outfilt.toml`` at
       the same commit: corner 0.685 MHz (ss_hot) to 1.117 MHz (ff_hot).

The run at commit 691db93 ends in SIGNOFF OPEN. chopseq_cell_area is unmet (T5) and stands on
signoff/pending with its three attempts, and the other 70 of the 71 rows are met, with each of the
four planted faults caught. The run took 898 s wall on an otherwise idle machine, the flow and the
co-simulation included.
