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
| menta_bias | startup | settle_us, the worse of the supply ramp and the late enable | at most 20 us | 0.09 to 0.44, with 68.6 to 115.5 mV on the core resistor (band 50 to 200 mV) | met |
| menta_bias | bias_op | vds_margin_min_mv | at least 50 mV | 73.4 to 301 | met |
| menta_gm | gm_op | tau_ms | at least 10 ms | 14.1 to 132.8 | met |
| menta_gm | gm_op | phase_deg | at most 0.2 degree | 0.121 to 0.1951 | met |
| menta_gm | gm_op | vds_margin_min_mv | at least 50 mV | 76.7 to 251 | met |
| menta_gm | gm_op | cout_ff | at most 20 fF | 8.99 to 19.14 | met |
| menta_gm | boost | boost_pm_deg | at least 45 degrees | 48.4 to 65.4 | met |
| menta_cmfb | cmfb | pm_deg | at least 60 degrees | 79.5 to 82.4 | met |
| menta_comparator | comparator_op | vds_margin_min_mv | at least 50 mV | 83.2 to 296 | met |
| menta_comparator | kickback | kickback_fc | at most 0.15 fC | 0.00001 to 0.0006 | met |
| menta_comparator | kickback | decision_ns | | 0.66 to 1.65 | |
| menta_refsel | refsel | delay_lo_ns, delay_hi_ns | at most 3 ns | 0.18 to 0.50 | met |
| menta_chopper | chopper_charge | charge_fc | at most 0.15 fC | 0 to 0.001 | met |
| menta_chopper | chopper_switch | largest on-resistance of a chopper gate over the output window | | 11.1 to 39.2 kohm | |

The transconductor rows come from the drawn cell with gain-boosted PMOS cascodes, sized for the crossings (doc/notes/48, section 6). The comparator and reference-select runs used the final comparator. The bias runs used the final bias generator. The chopper_charge, chopper_switch, refsel and kickback rows were run again on the extracted chopper and capacitor, with the minimum gates of doc/notes/85, and only the refsel range moved (0.20 to 0.54 ns before). The headroom runs of the bias and the comparator (bias_op, comparator_op) used the lvt preamplifier pair of doc/notes/81 and the wider vcmo buffer pair of doc/notes/82. The cmfb and kickback rows were run again on the final design, with the p-well of doc/notes/80, the lvt preamplifier pair and the minimum chopper gates (`signoff sim benches/crossed.toml cmfb kickback`).

## 3 Transconductor

The first run of the transconductor at the crossings, with the bias generator of the first transistor design, failed at six of them. At ff_hot_lv and fs_hot the PMOS cascodes kept only 22 and 13 mV of drain-source voltage, because vbpc came from a regular-Vt diode against lvt cascodes, and tau fell to 1.5 ms. At ss_hot_rc_low the beta-multiplier current rose 1.6 times with the low resistor corner and tau fell to 1.9 ms. The bias generator now has a weak-inversion core, whose current follows 1/R instead of 1/R^2, and an lvt vbpc diode at the density of the cascodes (doc/notes/60 and 61).

With that bias and the plain PMOS cascodes, four crossings still missed a row: ff_hot_lv (tau 5.68 ms, lag 0.201 degree), fs_hot (6.24 ms, 0.259 degree), ss_hot_rc_low (5.30 ms) and ff_hot_rc_high (0.213 degree), because the gain-boosted output resistance fell with a current 1.2 to 1.45 times that at tt. The gain-boosted PMOS cascodes (doc/notes/47 and 48) raised the output resistance far enough to mend them, but their first sizing set the load's drain-source voltage as the difference of a PMOS and an NMOS threshold, which sf and fs move apart. At sf_cold the PMOS boost loops railed (tau 8.36 ms, cout_ff 28.2 fF, 2.4 mV of margin), fs_hot kept 44 mV with a lag of 0.208 degree, and ss_cold_rc_low read 20.5 fF. A narrower boost device, a regular-Vt follower, a wider PMOS cascode and smaller NMOS boost capacitors (doc/notes/48, section 6) mend all three. The table below gives gm_op and boost at every crossing on the extracted cell of that final sizing with the final bias.

| Corner | tau_ms | phase_deg | vds_margin_min_mv | cout_ff | boost_pm_deg (NMOS, PMOS) |
|---|---|---|---|---|---|
| ff_cold_hv | 95.7 | 0.128 | 251 | 9.30 | 54.4, 74.8 |
| ff_hot_lv | 33.3 | 0.157 | 107 | 14.49 | 56.4, 76.3 |
| ss_cold_hv | 132.8 | 0.127 | 250 | 9.89 | 48.4, 74.3 |
| sf_cold | 47.6 | 0.121 | 85 | 19.14 | 48.7, 75.0 |
| sf_hot | 64.8 | 0.144 | 95 | 13.85 | 50.2, 75.1 |
| fs_cold | 15.2 | 0.151 | 101 | 12.50 | 57.7, 75.3 |
| fs_hot | 14.1 | 0.1951 | 76.7 | 17.17 | 65.4, 73.5 |
| ss_cold_rc_low | 16.9 | 0.122 | 89 | 14.89 | 50.9, 75.0 |
| ss_hot_rc_low | 18.8 | 0.143 | 115 | 15.85 | 52.8, 76.3 |
| ff_cold_rc_high | 116.9 | 0.138 | 245 | 8.99 | 52.6, 74.0 |
| ff_hot_rc_high | 67.5 | 0.163 | 95 | 11.77 | 54.9, 73.7 |

Every crossing now meets every row of every block. The thinnest margins are the lag at fs_hot (0.1951 degree against 0.2), cout_ff at sf_cold (19.14 fF against 20) and the NMOS boost margin at ss_cold_hv (48.4 degrees against 45). The lag and the NMOS boost margin trade against each other through the size of the NMOS boost capacitors. ff_hot_lv is kept as the rows gm_tau_low_supply and gm_delay_low_supply of signoff/menta.toml.
