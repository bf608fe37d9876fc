Supply gain at the ADC's capacitors at the crossing ss_cold_rc_low
==================================================================

At the crossing ss_cold_rc_low (ss, 1.62 V, -40 C, resistors and capacitors low) the highest
supply gain from 1 to 100 MHz at the ADC's sampling capacitors, with OUT - VREF at +0.5 V, is
-28.0 dB at 7 MHz against the row's -30 dB (``make crossings`` at commit 1635149 plus
working-tree changes of documents only, five extracted cells). The pins read -35.9 dB there, and
every other supply row is met at every crossing. The locked corner ss_cold, with resistors and
capacitors high, reads -33.9 dB.

Cause: two things meet at the top of the swing at low supply and cold.

- diffamp's own supply path rises above its loop's crossover. At 7 MHz OUT_I carries -18.5 dB of
  the ripple and VREF_I -30.1 dB (the same crossing, a copy of the psr deck that also writes OUT_I
  and VREF_I). The second stage's current source (XM8A to XM8J of opamp_p, 320 um of pfet_01v8_lvt
  from VDD) couples VDD to OUT_I through its drain junctions and gate-drain overlap, and the loop
  no longer holds OUT_I above a few MHz. The filter leaves the common part of OUT_I and VREF_I
  5 to 6 dB down at 7 MHz with its resistors and capacitors low, so OUT keeps -26.7 dB.
- The ADC's VREF switch, a transmission gate at 0.81 V, conducts through neither device at ss,
  1.62 V and -40 C. Its sampling capacitor follows VREF only to about 2 MHz (-40.0 dB at 7 MHz
  against -29.2 dB at the pin), so the difference of the two capacitors is about OUT's own
  ripple, where the OUT switch conducts through its pmos alone.

Attempts, each a ``signoff sim crossings/blocks.toml psr --corner ss_cold_rc_low --schematic`` on a
copy of commit 1635149 with the filter changed, against -30.5 dB for the filter as drawn on the
same schematic run (the extraction reads 2.5 dB higher):

.. list-table::
   :header-rows: 1

   * - filter
     - at the ADC's capacitors, +0.5 V
     - cost
   * - CG doubled to 27.2 pF a line and CD halved to 13.6 pF, RF 3 kOhm, the same differential corner
     - -32.1 dB
     - 20 sites where 14 are drawn, and CD under ten times the ADC's 2 pF
   * - CG 20.4 pF a line, CD 17.0 pF, RF 3 kOhm
     - -31.7 dB
     - 17 sites, CD under ten times the ADC's 2 pF
   * - CG doubled to 27.2 pF a line, CD kept, RF 2.42 kOhm for the same corner
     - -31.8 dB
     - 20 sites
   * - RF of 4 kOhm, capacitors as drawn
     - -31.7 dB
     - corner of 0.53 MHz at ss_hot, below its row

No change of the filter gains more than 1.6 dB, against the 2.5 dB that the extraction adds, so
the filter alone can't reach the row at this crossing. The remedy is at the source: a smaller
supply path in diffamp's output stage at the top of the swing, which changes opamp_p in diffamp
and in the VREF buffer and both drawn cells. It is not done, and the row at this crossing is on
signoff/pending with its best figure.
