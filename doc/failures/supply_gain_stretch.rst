Supply gain at 1 MHz against the stretch limit
==============================================

With diffamp drawn and extracted, the supply gain at 1 MHz reached -39.4 dB at ff_hot against
the -40 dB of the stretch row ``supply_gain_1m_stretch`` (``signoff run
signoff/tickbridge.toml`` at commit 793c3d0). The schematic gave -40.4 dB there.

Cause: the model splits the figure into its paths, as ``python -m tickbridge.budget --gain 32
--corner ff_hot`` prints them, here on the parameters of ``signoff sim signoff/tickbridge.toml
model --corner ff_hot`` at commit 46055db. The VREF divider's ripple, about -25 dB after the 100 kHz filter,
reaches OUT - VREF through diffamp as VREF/(1 + A/3) and gives -40.8 dB by itself. diffamp's own
supply path (-53.8 dB) and the bridge's common mode against diffamp's rejection (-57.3 dB) add
to it partly in phase. The filter is fixed by the specification, so only diffamp's loop gain at
1 MHz can lower the largest path.

Attempts, each run on a copy of the tree at commit 46055db:

.. list-table::
   :header-rows: 1

   * - change
     - supply gain at 1 MHz, ff_hot
     - outcome
   * - IB_DIFF and IB_VREF decoupled to VDD by 0.45 pF each in bias, so the op-amps' current
       sources follow the ripple
     - -39.40 dB (model bench, extracted core)
     - no gain: diffamp's supply path does not come through its bias line. Not taken.
   * - opamp_p's Miller capacitor cut from 1.8 pF to 1.35 pF (w = l = 25.85 um), schematic of
       diffamp
     - -42.85 dB, with pm_diff of 61.2 degrees (psr and loop, ``--samples 0``)
     - 2.4 dB better, so the same change was drawn
   * - the same capacitor drawn by layout/diffamp.py, whose Miller tab now follows the top
       plate of the capacitor it is given
     - -41.77 dB, with pm_diff of 60.0 degrees and pm_diff_drawn of 60.3 degrees
     - taken, DRC and LVS clean

The VREF buffer keeps 1.8 pF in its own op-amp, opamp_vref, since its phase margin at ff_hot
(62.9 degrees) has no room for a faster loop. The first drawing with the smaller capacitor ran
its Miller tab to a fixed 14 um left of the capacitor's centre, which missed the smaller top
plate, and the extracted diffamp had no Miller capacitor (its loop gain never crossed unity).
