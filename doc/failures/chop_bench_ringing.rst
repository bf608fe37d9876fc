Ringing in the chop benches
===========================

The first corner runs of the chop bench stopped at ss_cold, ss_hot, ff_hot and fs_1v98_hot. The
t_chop measure found that OUT - VREF differed between its last two ripple periods by 459 uV
(ss_cold), 100 uV (ss_hot), 387 uV (ff_hot) and 516 uV (fs_1v98_hot), against the 10 uV that it
accepts, at the end of the record, 21 us after the toggle. At tt it passed. In the same runs the
residual offset bench read -0.0318 uV at ff_hot, where the run with CHOP held read a floor of
0.0005 uV.

Cause: the trapezoidal rule rang. The differences alternate in sign from one 5 ns step to the next,
and sit mostly after the edges of the aggressor and of the ADC's sampling switch. Under the gear
method the residual and the floor agree, so the residual at ff_hot was ringing of the chopped run
at its samples, which the held run did not show.

Fix: both decks integrate by the gear method. With it the chop bench runs at every corner, and the
residual at ff_hot reads -0.0003 uV with a floor of 0.0003 uV. Tighter tolerances (reltol=1e-5,
vntol=1 nV, abstol=10 fA) moved the residual by at most 0.0016 uV at tt and ff_hot, so the
defaults are kept.

Runs: ``signoff sim signoff/tickbridge.toml chop_offset chop --samples 0`` on the decks of commit
778dc74 with the trapezoidal rule (their method=gear taken out), the decks of that commit as they
stand, and the residual deck with the tighter tolerances in place of the defaults.
