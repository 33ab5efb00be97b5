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
| menta_gm | gm_op | tau_ms | at least 10 ms | 8.36 to 140.9 | missed at sf_cold |
| menta_gm | gm_op | phase_deg | at most 0.2 degree | 0.126 to 0.208 | missed at fs_hot |
| menta_gm | gm_op | vds_margin_min_mv | at least 50 mV | 2.4 to 251.4 | missed at sf_cold and fs_hot |
| menta_gm | gm_op | cout_ff | at most 20 fF | 8.5 to 28.2 | missed at sf_cold and ss_cold_rc_low |
| menta_gm | boost | boost_pm_deg | at least 45 degrees | 51.4 to 68.3 | met |
| menta_cmfb | cmfb | pm_deg | at least 60 degrees | 82.1 to 88.9 | met |
| menta_comparator | kickback | kickback_fc | at most 0.15 fC | 0.00002 to 0.0007 | met |
| menta_comparator | kickback | decision_ns | | 0.65 to 1.61 | |
| menta_refsel | refsel | delay_lo_ns, delay_hi_ns | at most 3 ns | 0.20 to 0.54 | met |
| menta_chopper | chopper_charge | charge_fc | at most 0.15 fC | 0 to 0.001 | met |

The transconductor rows come from the drawn cell with gain-boosted PMOS cascodes (doc/notes/48). The comparator and reference-select runs used the final comparator with the chopper and capacitor as schematics, which do not bear on those figures. The bias runs used the final bias generator.

## 3 Transconductor

The first run of the transconductor at the crossings, with the bias generator of the first transistor design, failed at six of them. At ff_hot_lv and fs_hot the PMOS cascodes kept only 22 and 13 mV of drain-source voltage, because vbpc came from a regular-Vt diode against lvt cascodes, and tau fell to 1.5 ms. At ss_hot_rc_low the beta-multiplier current rose 1.6 times with the low resistor corner and tau fell to 1.9 ms. The bias generator now has a weak-inversion core, whose current follows 1/R instead of 1/R^2, and an lvt vbpc diode at the density of the cascodes (doc/notes/60 and 61).

With that bias and the plain PMOS cascodes, four crossings still missed a row: ff_hot_lv (tau 5.68 ms, lag 0.201 degree), fs_hot (6.24 ms, 0.259 degree), ss_hot_rc_low (5.30 ms) and ff_hot_rc_high (0.213 degree), because the gain-boosted output resistance fell with a current 1.2 to 1.45 times that at tt. The gain-boosted PMOS cascodes (doc/notes/47 and 48) raise the output resistance far enough that three of them now meet every row. The table below gives gm_op and boost at every crossing on the extracted cell with those cascodes and the final bias.

| Corner | idd_ua | tau_ms | phase_deg | vds_margin_min_mv | cout_ff | boost_pm_deg |
|---|---|---|---|---|---|---|
| ff_cold_hv | 139.1 | 101.0 | 0.134 | 251.4 | 8.76 | 65.1 |
| ff_hot_lv | 194.9 | 33.1 | 0.165 | 106.7 | 13.88 | 65.5 |
| ss_cold_hv | 108.5 | 140.9 | 0.132 | 250.1 | 9.04 | 59.6 |
| sf_cold | 113.0 | 8.36 | 0.126 | 2.4 | 28.24 | 59.8 |
| sf_hot | 169.2 | 67.6 | 0.150 | 94.7 | 12.54 | 59.8 |
| fs_cold | 115.8 | 15.3 | 0.160 | 100.8 | 12.78 | 68.3 |
| fs_hot | 172.3 | 13.8 | 0.208 | 44.1 | 17.15 | 51.4 |
| ss_cold_rc_low | 138.1 | 16.3 | 0.126 | 82.9 | 20.48 | 60.7 |
| ss_hot_rc_low | 205.5 | 18.2 | 0.148 | 89.1 | 15.29 | 61.8 |
| ff_cold_rc_high | 103.6 | 122.7 | 0.145 | 244.6 | 8.51 | 64.1 |
| ff_hot_rc_high | 151.2 | 79.3 | 0.172 | 87.5 | 10.63 | 61.9 |

Three crossings miss a row. Each PMOS boost amplifier holds its load's drain-source voltage at the source-gate voltage of a pfet_01v8 less the gate-source voltage of an nfet_01v8_lvt follower. The locked corners move both thresholds the same way, while sf and fs move them apart. At sf_cold that voltage collapses, the PMOS boost loops rail with 2.4 mV of margin left, and tau, cout_ff and the margin are missed. At fs_hot the loads keep 44 mV and the lag reads 0.208 degree. At ss_cold_rc_low the bias current is 1.35 times that at ss_cold and cout_ff reads 20.5 fF. A boost amplifier that compares the load node with a replica of the load's own saturation voltage, rather than with the difference of two thresholds, is the next step. None of the three can be reached from a locked corner by supply or temperature, so they stand in signoff/pending with their figures. ff_hot_lv is kept as the rows gm_tau_low_supply and gm_delay_low_supply of signoff/menta.toml, which it now meets.
