# 93 Fast mode runs unchopped

## 1 Failure

Chopping removes the offsets' share of the reading in both modes, but at N = 64 it raises the rms of a single reading more than it removes. The table below compares the fast mode of the model bench unchopped and chopped with DROP = 2 (`signoff sim signoff/menta.toml model --corner CORNER --samples 0 --at costs=1`, extracted core). The offset share is the largest distance of the four 3-sigma offset cases from the zero-offset reading, with noise, over 2048 fast conversions each. The error is the mean reading against the ideal loop's, whose fast and precise readings agree within 0.001 degree.

| Corner | Mode | Error | rms | Offset share | 3 rms + offset share |
|---|---|---|---|---|---|
| tt | unchopped | +0.095 deg | 0.357 deg | 0.142 deg | 1.21 deg |
| tt | chopped | +0.180 deg | 0.644 deg | 0.028 deg | 1.96 deg |
| ss_hot | unchopped | -0.029 deg | 0.824 deg | 0.495 deg | 2.97 deg |
| ss_hot | chopped | +0.269 deg | 1.024 deg | 0.028 deg | 3.10 deg |

The unchopped rms is that of fast_resolution, over 32 conversions. At ss_cold and ff_hot the plain model bench (without `--at costs=1`, 1024 chopped fast conversions) gives a chopped fast rms of 0.637 and 0.772 degree against 0.336 and 0.513 degree unchopped.

## 2 Cause

Each toggle adds the integrator's state at that toggle to the count without the telescoping of the unchopped loop (note 91). DROP removes the mean of that term but not its spread, which adds to the quantisation error of every reading, and fast mode has four toggles in a window of 128 bits. The chopped fast reading also keeps the ETF's slope after a toggle (note 92) and sits 0.1 to 0.3 degree above the unchopped one.

## 3 Fix

Fast mode runs unchopped. The specification's fast rows (fast_resolution) keep the unchopped mode, and the model bench prints the chopped fast figures (chopped_fast_error_deg, chopped_fast_rms_deg, toggle_cost_fast_deg) beside them. Precise mode runs chopped. There the chopped rms is 0.044 degree at tt and 0.103 degree at ss_hot, against 0.054 and 0.123 unchopped, and the offset share falls from 0.142 to 0.006 degree at tt and from 0.497 to 0.017 degree at ss_hot (without noise, row chopped_offset_share).
