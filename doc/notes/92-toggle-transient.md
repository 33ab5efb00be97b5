# 92 Toggle transient of the ETF and the dropped bits

## 1 Transient

chop changes at the falling edge of strobe, 303.75 degrees into the drive period, in the low half of the drive. A 0-to-1 toggle therefore turns the heater on 56.25 degrees early, and a 1-to-0 toggle ends its pulse as early. The model ETF deck (benches/model_etf.sp) now drives the heater driver's chop input through a kit buffer, raises it at the falling strobe edge of period 20 and lowers it at that of period 32, and the model takes every strobe window from the toggle on from that record. The driver runs as a schematic, the ETF is the bench ladder at tetf.

The table below gives the lag of the EMF's fundamental against its settled value in the new state, for the first two windows after the toggle window (figures emf_rise_window1_lag_shift_deg and so on of the model bench, `signoff sim signoff/menta.toml model --corner CORNER --samples 0 --at costs=1`).

| Corner | First window | Second window | Both directions |
|---|---|---|---|
| tt | 0.519 deg | 0.073 deg | equal within 0.001 deg |
| ss_hot | 0.656 deg | 0.111 deg | equal within 0.002 deg |

The toggle window itself holds both states, and its fundamental falls to 15 uV of 44 uV at ss_hot. The extra or missing heater pulse also moves the mean temperature, and the EMF's slope within a window decays slowly after the toggle (7.8, 2.0, 0.86 and 0.48 uV per period in the four windows after the toggle window at ss_hot). The chopper turns such a ramp into a charge that follows the state, so it is not cancelled.

## 2 Cost of the transient and of DROP

The model bench run with `--at costs=1` (`make chop-costs`) compiles the model testbench for each DROP from 0 to 4 and runs the chopped conversion twice, once on the EMF from the ETF deck and once on an EMF switched at once between the settled straight window and the same window with its AC part turned over. The toggle cost is the difference of the two readings. Each run has the noise of the corner, 32 precise and 2048 fast conversions. The tables below give the toggle cost, the chopped reading's error against the ideal loop and the chopped rms, in degrees, on the extracted core.

The first table is at tt.

| DROP | Precise cost | Precise error | Precise rms | Fast cost | Fast error | Fast rms |
|---|---|---|---|---|---|---|
| 0 | -0.003 | 0.153 | 0.046 | +0.211 | +0.584 | 0.963 |
| 1 | +0.003 | 0.154 | 0.046 | +0.162 | +0.316 | 0.558 |
| 2 | -0.004 | 0.147 | 0.044 | +0.025 | +0.180 | 0.644 |
| 3 | +0.002 | 0.151 | 0.046 | -0.068 | +0.085 | 0.592 |
| 4 | -0.001 | 0.152 | 0.046 | +0.186 | +0.338 | 0.681 |

The second table is at ss_hot.

| DROP | Precise cost | Precise error | Precise rms | Fast cost | Fast error | Fast rms |
|---|---|---|---|---|---|---|
| 0 | -0.005 | 0.160 | 0.107 | -0.574 | -1.491 | 1.280 |
| 1 | -0.001 | 0.179 | 0.106 | -0.598 | -0.442 | 1.075 |
| 2 | +0.007 | 0.190 | 0.103 | +0.102 | +0.269 | 1.024 |
| 3 | +0.013 | 0.192 | 0.106 | +0.141 | +0.316 | 1.096 |
| 4 | +0.007 | 0.190 | 0.107 | +0.031 | +0.185 | 1.098 |

The noise of a mean is about 0.008 degree (tt) and 0.018 degree (ss_hot) in precise mode and 0.014 and 0.023 degree in fast mode, and a cost is the difference of two such means.

## 3 Choice

DROP = 2, set in the model testbench (menta_model_tb.sv) and in model.DROP. In precise mode the transient costs at most 0.013 degree for every DROP, within the noise, so the toggle's own EMF is not what sets DROP there. DROP = 0 leaves the state term of note 91, about 0.03 degree in precise mode at ss_hot. DROP = 2 leaves out the toggle window and the first window after it, the two whose lag is measurably off, and it is the smallest DROP at which the fast toggle cost falls from about -0.6 degree to 0.1 degree or less at both corners. DROP = 3 and 4 scatter within the noise of the fast readings and raise the fast rms at ss_hot by 7%. The full scale becomes N(N - 4), 0.1% below N^2 in precise mode.

The default of DROP in rtl/menta_decimator.sv is 2 as well, so the readout's decimator and the model drop the same bits.
