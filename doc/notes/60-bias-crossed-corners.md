# 60 Bias at the crossed corners

The bias generator now has a core whose two NMOS devices run in weak inversion, so the unit current is n kT ln(12) / (q R) and follows 1/R instead of 1/R^2. The vbn unit has its own diode, fed by its own copy of the core mirror. vbpc comes from an lvt diode at the density of the PMOS cascodes, under a resistor that carries half a unit plus a bleed from vdd, so the PMOS load drains sit one resistor drop below vdd. An NMOS switch opens the bleed when en is low. vcmi is 0.44 V at tt (note 61). The unit is 4.6 uA at 27 C and the transconductor draws 135 uA at tt.

Every figure in this note comes from `signoff sim benches/crossed.toml` with `--samples 0 -j 2`, with the extracted menta_gm and the schematics of menta_bias and menta_cmfb. Each run is named by its folder under build/scratch/bias/.

## 1 Starting point

The original bias was run at eight corners (run base). The table below gives gm_op.

| Corner | idd_ua | tau_ms | phase_deg | Worst margin |
|---|---|---|---|---|
| tt | 142.1 | 29.58 | 0.171 | 243 mV |
| ss_cold | 97.6 | 28.46 | 0.166 | 153 mV |
| ss_hot | 147.6 | 11.18 | 0.195 | 156 mV |
| ff_hot | 219.4 | 13.48 | 0.190 | 93 mV, sinks |
| ff_hot_lv | 212.0 | 1.50 | 0.194 | 22 mV, PMOS cascode |
| fs_hot | 174.7 | 1.56 | 0.316 | 13 mV, PMOS cascode |
| ss_hot_rc_low | 238.5 | 1.93 | 0.168 | 52 mV, tail cascode |
| sf_hot | 170.5 | 8.02 | 0.181 | 100 mV, sinks |

Both causes were confirmed. The load drains sat 0.57 V (fs_hot) and 0.56 V (ff_hot_lv) below vdd against 0.44 V at ss_hot, because the regular-Vt vbpc diode tracks the lvt cascodes only as far as the two threshold voltages track each other. The PMOS cascodes then had 238 and 257 mV of drain voltage against 226 and 234 mV of VDSsat. At ss_hot_rc_low the current was 1.6 times that at ss_hot and tau fell from 11.18 to 1.93 ms. fs_hot also had the input pair at 38 mV, because the lvt pair needs almost no source-gate voltage there and the tail sits only 11 mV above vcmi.

## 2 Attempts

The table below gives each attempt with tau_ms at the corners that moved, and the worst corner of phase_deg and of the margin where it matters.

| Run | Change | tau_ms | Other |
|---|---|---|---|
| a1 | weak-inversion core with eight wide diodes, core resistor l = 13, lvt vbpc diode under 132 um of res_high_po | tt 16.5, ss_hot 8.0, fs_hot 3.2, ss_hot_rc_low 2.7 | core 8% above 5 uA, tt idd 158.6 uA |
| a2 | core resistor l = 15.6, vbpc resistor l = 160, vcmi resistor l = 220 | tt 24.3, ss_hot 12.6, ff_hot 19.8, ff_hot_lv 5.2, fs_hot 5.0, ss_hot_rc_low 5.3, ss_cold_rc_low 8.8, sf_hot 10.9 | ff_hot phase 0.207 (note 61), fs_hot pair 34 mV |
| a3 | vcmi resistor l = 240, vcmi 0.44 V at tt | fs_hot 5.8 | ff_hot phase 0.197, fs_hot margin 74 mV |
| a4 | vbpc resistor l = 140 | ff_hot_lv 5.7, fs_hot 6.3, ss_hot 12.4, ss_cold_rc_low 5.6 | ss_cold_rc_low load 46 mV |
| a5 | vbpc resistor l = 175 | ss_hot 10.2, sf_hot 8.6, ff_hot_lv 3.8, ss_cold_rc_low 11.3 | sf_hot tail cascode 33 mV |
| a8 | twelve wide diodes, core resistor l = 18.5 (19.1 in a7 left the current 3% low), vbpc resistor l = 160 | as a3 within 0.3 ms | core_op_mv at ss_cold 68 instead of 58 |
| a9 | vbpc resistor l = 119 and a 1.5 Mohm bleed from its bottom to vss | ss_hot 13.0, sf_hot 11.2, ss_cold_rc_low 12.0, fs_cold 13.2 | all margins above 76 mV |

Attempts a4 and a5 show that the cold corners want a larger drop and the hot corners at 1.62 V a smaller one. A purely PTAT drop moved from 0.27 V at -40 C to 0.47 V at 125 C, so no length served both. With the bleed about a quarter of the drop is nearly constant, which gives 0.31 V at -40 C and 0.45 V at 125 C on a 1.62 V supply. At 1.62 V and 125 C the load and cascode then keep 130 to 190 mV each. A wider or longer vbnc diode (vbnc 0.85 or 1.28 V) moved no figure by more than 0.05 ms or 0.0002 degree. With eight wide diodes the core put only 58 mV on its resistor at ss_cold (run a6o) against the 50 mV floor of bias_startup, so twelve wide diodes replaced them.

## 3 Result

The final file gave the gm_op figures in the table below (run final_op).

| Corner | idd_ua | tau_ms | phase_deg | vds_margin_min_mv | Met |
|---|---|---|---|---|---|
| tt | 135.0 | 27.67 | 0.172 | 157.5 | yes |
| ss_cold | 97.8 | 23.56 | 0.164 | 133.9 | yes |
| ss_hot | 146.2 | 13.00 | 0.192 | 153.6 | yes |
| ff_hot | 191.6 | 19.98 | 0.196 | 106.0 | yes |
| ff_cold_hv | 132.5 | 31.01 | 0.162 | 160.8 | yes |
| ff_hot_lv | 185.1 | 5.68 | 0.201 | 106.7 | no |
| ss_cold_hv | 103.6 | 39.97 | 0.162 | 166.6 | yes |
| sf_cold | 108.0 | 25.29 | 0.152 | 131.6 | yes |
| sf_hot | 160.8 | 11.23 | 0.183 | 94.7 | yes |
| fs_cold | 110.5 | 13.18 | 0.195 | 117.4 | yes |
| fs_hot | 163.9 | 6.24 | 0.259 | 76.7 | no |
| ss_cold_rc_low | 131.8 | 11.95 | 0.151 | 105.2 | yes |
| ss_hot_rc_low | 195.5 | 5.30 | 0.178 | 115.1 | no |
| ff_cold_rc_high | 98.8 | 43.15 | 0.179 | 182.8 | yes |
| ff_hot_rc_high | 143.6 | 33.75 | 0.213 | 122.5 | no |

The other benches were run at the four locked corners (runs final_other and final_psrr), and the table below gives their rows.

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias_startup, settle_us | 0 | 0 | 0 | 0 |
| startup core_op_mv | 87.6 | 68.4 | 112.3 | 116.3 |
| cmfb pm_deg | 84.0 | 80.0 | 83.8 | 85.1 |
| gm_noise vn_nv | 12.19 | 12.51 | 13.91 | 12.33 |
| boost_pm_deg | 57.2 | 54.5 | 55.5 | 59.1 |

gm_psrr with ten mismatch samples at ss_cold gave 82.1 to 109.7 dB. tests/faults/no_startup.patch still applies, and with it bias_startup gives 150 us at ss_cold (run final_fault).

## 4 What still fails

Three corners at 125 C and 1.62 V keep tau near 6 ms, ff_hot_lv, fs_hot and ss_hot_rc_low. Their margins are above 76 mV, and a drop 40 mV smaller than in a3 raised tau there by less than 10%, so the limit is no longer the PMOS cascode. It is the current, which is 1.2 to 1.45 times that at tt at those corners, while output resistance falls faster than the square of the current. The same current cannot come down without taking ss_hot past 0.2 degree, because ss_hot (res high) and ss_hot_rc_low differ only in the resistor. fs_hot also keeps a delay of 0.259 degree, with its input pair 77 mV from triode. ff_hot_rc_high misses the delay row at 0.213 degree, because the low current at res high leaves the boost loop slow. A current that falls with the resistor corner, for example one referred to a threshold voltage, would be the next step, and it was not tried.
