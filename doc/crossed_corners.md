# MENTA Crossed Corners

## 1 Corners

The locked corners pair slow devices with low supply and fast devices with high supply. The crossings below are the other ends of the specification's ranges (1.62 to 1.98 V, -40 to 125 C, every process and resistor-capacitor corner). They are defined in benches/crossed.toml and run with `make crossed`, outside CI, because each block's shortest bench at eleven extra corners would double the run time.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_cold_hv | ff | 1.98 V | -40 C | low |
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 125 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 125 C | typical |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |

## 2 Results

Each block's shortest bench was run once at every crossing with `signoff sim benches/crossed.toml BENCH --corner ... --samples 0`. The transconductor and the chopper are the extracted layouts; the other blocks are schematics. The capacitor sees only the capacitor corner, whose two extremes are the locked ss and ff corners, so it was not run again. The heater driver has no bench of its own; it is exercised only by the loop, which was not run at the crossings.

The table below gives the range of each block's figures over the eleven crossings against the row that binds them.

| Block | Bench | Figure | Row | Range over the crossings | Result |
|---|---|---|---|---|---|
| menta_bias | startup | settle_us | at most 20 us | 0 at every crossing, with 68.6 to 115.5 mV on the core resistor (band 50 to 200 mV) | met |
| menta_gm | gm_op | tau_ms | at least 10 ms | 5.30 to 43.15 | missed at 3 |
| menta_gm | gm_op | phase_deg | at most 0.2 degree | 0.151 to 0.259 | missed at 3 |
| menta_gm | gm_op | vds_margin_min_mv | at least 50 mV | 76.7 to 182.8 | met |
| menta_gm | boost | boost_pm_deg | at least 45 degrees | 53.4 to 70.4 | met |
| menta_cmfb | cmfb | pm_deg | at least 60 degrees | 82.1 to 88.9 | met |
| menta_comparator | kickback | kickback_fc | at most 0.15 fC | 0.00002 to 0.0007 | met |
| menta_comparator | kickback | decision_ns | | 0.65 to 1.61 | |
| menta_refsel | refsel | delay_lo_ns, delay_hi_ns | at most 3 ns | 0.20 to 0.54 | met |
| menta_chopper | chopper_charge | charge_fc | at most 0.15 fC | 0 to 0.001 | met |

The comparator and reference-select runs used the final comparator with the chopper and capacitor as schematics, which do not bear on those figures. The bias runs used the final bias generator.

## 3 Transconductor

The first run of the transconductor at the crossings, with the bias generator of the first transistor design, failed at six of them. At ff_hot_lv and fs_hot the PMOS cascodes kept only 22 and 13 mV of drain-source voltage, because vbpc came from a regular-Vt diode against lvt cascodes, and tau fell to 1.5 ms. At ss_hot_rc_low the beta-multiplier current rose 1.6 times with the low resistor corner and tau fell to 1.9 ms. The bias generator now has a weak-inversion core, whose current follows 1/R instead of 1/R^2, and an lvt vbpc diode at the density of the cascodes (doc/notes/60 and 61). Every device then keeps at least 76 mV at every crossing.

The table below gives gm_op at the four crossings that still miss a row (extracted transconductor, final bias).

| Corner | idd_ua | tau_ms | phase_deg | vds_margin_min_mv |
|---|---|---|---|---|
| ff_hot_lv | 185.1 | 5.68 | 0.201 | 106.7 |
| fs_hot | 163.9 | 6.24 | 0.259 | 76.7 |
| ss_hot_rc_low | 195.5 | 5.30 | 0.178 | 115.1 |
| ff_hot_rc_high | 143.6 | 33.75 | 0.213 | 122.5 |

At the three hot crossings at 1.62 V the current is 1.2 to 1.45 times that at tt, and the gain-boosted output resistance falls with it; no device is near triode. At fs_hot the lvt input pair also needs so little gate drive that it sits 77 mV from triode, which raises the delay. At ff_hot_rc_high the low current leaves the boost loops slow, which raises the delay. A core current that holds over the resistor corner is the next step. ff_hot_lv is reached from the locked ff_hot corner at 1.62 V, so it is kept as the rows gm_tau_low_supply and gm_delay_low_supply of signoff/menta.toml. The other three are process or resistor crossings that no row can reach, and they stand in signoff/pending with their figures.
