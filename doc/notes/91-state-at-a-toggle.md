# 91 Integrator state at a toggle

## 1 Failure

The first chopped conversions of the model, with the EMF switched at once between the two states and no bit left out after a toggle (DROP = 0), read far off in fast mode. At ss_hot the fast reading was 0.92 degree below the ideal loop's, against 0.03 degree unchopped (`signoff sim signoff/menta.toml model --corner ss_hot --samples 0 --at costs=1`, figure drop0_switched_fast_error_deg, extracted core). At tt the same figure was +0.37 degree.

## 2 Cause

Over a run of windows in the straight state the bits count (M a - dV) / (a + b), where a and b are the steps of a bit-0 and a bit-1 window and dV is the change of the integrator voltage over the run. In the inverted state the steps change sign and the count is (M a + dV) / (a + b). Unchopped, the dV terms of successive runs telescope. Chopped, the voltage at each toggle enters twice with the same sign, once from each side. The integrator's mean lies (a - b) / 2 above the threshold in the straight state and as far below it in the inverted state, so the terms of a 0-to-1 and a 1-to-0 toggle add instead of cancelling. The error is about (2 mu - 1) of a bit per toggle, which at N = 64 and four toggles in each sinc-squared window is close to one degree at the density of ss_hot (mu = 0.75). At N = 4096 the same term is about 0.03 degree.

## 3 Fix

Leaving out the first bits after each toggle ends the run in one state and starts the next with the integrator already in the other state's range, so the two voltages come from different states and cancel on average. One bit is enough for this term: the fast reading with the EMF switched at once is +0.16 degree from the ideal loop for DROP from 1 to 4 at ss_hot, and +0.15 degree at tt, the same as the chopped precise error. The toggle transient of the bench ETF (note 92) sets DROP at 2.

## 4 Pattern without noise

Without noise the state at each toggle repeats from one half conversion to the next, so the terms above do not average. In scratch runs of the model testbench (16 precise conversions, ideal parameters), the chopped loop on a sinusoid of 97 degrees read 0.028 degree low without noise, about two counts, and 0.005 degree high with a seeded noise of 1e-16 V^2/Hz. The offset share (row chopped_offset_share) is taken without noise, so that the four offset cases and the zero-offset case differ only by their offsets, and this pattern of up to two counts is its floor.
