# 48 Drawn gain-boosted PMOS cascode

The gain-boosted PMOS cascode of note 47 (attempt 8) is now part of ip/menta_gm.spice and of the drawn cell. Each PMOS cascode is one pfet_01v8_lvt finger of w = 6, l = 0.5 in an n-well of its own, tied to its load node, and its gate is driven by a pfet_01v8 boost device (20 / 2, two fingers sharing the drain) behind an nfet_01v8_lvt follower of the load node. The two sinks of 1 and 3 uA are single nfet_01v8 fingers of 1.706 and 5.118 um at l = 8, a fifth and three fifths of a vbn unit. They are not drawn as 1.706 um fingers of one row, because a 1.706 um finger lies outside the model bin of a 5.118 um total (note 31). Written as w = 5.118, nf = 3, the 3 uA sink carries 2.95 uA against 3.33 uA for three separate fingers (tt, 0.75 V on the gate). The NMOS cascodes are now l = 1 (w = 6.39, from the width writer at the same gm/ID of 15.11), for the reason given in section 2.

## 1 Layout

Each PMOS cascode well sits just beyond its NMOS cascode, inside the substrate ring, and the output is one met2 track of about 2.5 um between the two facing drain strips. The PMOS row is lifted 1.6 um above the NMOS row, so that its load and gate tracks pass above the tracks of the NMOS cascode. The well's tap ring is tied to the load track where that track crosses the ring. The other new devices are placed as follows.

| Devices | Place |
|---|---|
| boost_load_p, shift_sink | NMOS region, one band above the folding sinks, the 3 uA sink inside |
| shift | NMOS region, its own band (lvt) |
| boost_zero_pp, boost_zero_pn | beyond the NMOS-side resistors in the same band, tracks above theirs |
| boost_p | supply well, beyond the NMOS boost loads in the lowest band |
| boost_comp_pp, boost_comp_pn | supply well, their own band |

The side rows start 14.5 um from the centre line (13 before), which makes room for three more trunk columns of each half (pgate, pcomp, shift). Rows whose diffusion is too narrow for two tracks at 0.8 um (the 1.706 um sink) take them at 0.6 um. `signoff run signoff/menta_core.toml` reports zero DRC errors in both decks, an LVS match and SIGNOFF PASS, and the cell is 43815 um2 (41339 before). Magic gives each output 2.66 fF of wiring, against 14.6 fF before (note 40), of which Magic assigns 1.76 fF to the load node, the potential of the cascode well.

## 2 Output Capacitance

The first drawing with the NMOS cascodes at l = 2 missed gm_output_capacitance at the slow corners. gm_op on the extracted cell read the figures below at tt, ss_cold, ss_hot and ff_hot.

| Run | Circuit | cout_ff | tau_ms | phase_deg |
|---|---|---|---|---|
| schematic | note 47 attempt 8, NMOS cascode 11.28 / 2 | 12.97, 18.74, 17.71, 15.01 | 108.9, 56.4, 58.6, 53.4 | 0.161, 0.153, 0.180, 0.185 |
| extracted 1 | same | 16.26, 22.68, 21.16, 18.49 | 108.9, 56.9, 59.0, 53.2 | 0.172, 0.164, 0.191, 0.196 |
| schematic | NMOS cascode 8.69 / 1.5 | 10.24, 15.45, 14.05, 12.29 | 104.9, 51.6, 54.9, 52.6 | 0.143, 0.136, 0.160, 0.166 |
| schematic | NMOS cascode 6.39 / 1 | 7.97, 12.70, 11.01, 10.00 | 98.9, 44.8, 50.4, 51.3 | 0.131, 0.124, 0.145, 0.151 |
| extracted 2 | NMOS cascode 6.39 / 1, kept | 9.84, 14.98, 12.92, 11.83 | 98.9, 45.3, 50.8, 51.1 | 0.141, 0.135, 0.156, 0.161 |

A scratch AC deck on the extracted netlist of run 1, with a zero-volt source in series with each cascode drain, split the 22.7 fF at ss_cold into 18.0 fF through the NMOS cascode, 0.5 fF through the PMOS cascode and 4.2 fF of wiring. On the schematic, removing the junction of the NMOS cascode drain took only 3.6 of its 17 fF, removing the drain junction of the input pair from the folding node changed nothing, and widening the cascode to 14 um (or lengthening it to 3 um) added 2.5 (7.7) fF. Most of the NMOS share therefore comes through the cascode gate, which is part of the NMOS boost loop at 1 MHz, and it scales with the gate area. A smaller compensation capacitor (4 x 4 um) took only 0.25 fF, and the zero resistor none. At l = 1 the gate area falls to a quarter, and the output capacitance, the lag and the boost loops all improve. The output resistance of the NMOS side falls with the shorter device, and tau with it, which the PMOS boost leaves far above 10 ms.

## 3 Figures of the Drawn Cell

Every figure below comes from `signoff sim signoff/menta.toml` on the extracted menta_gm, with the schematics of menta_bias and menta_cmfb, at tt, ss_cold, ss_hot and ff_hot with --samples 0 unless stated. The last column gives the extracted figures of the cell before this change.

| Figure | Limit | Extracted | Before |
|---|---|---|---|
| gm_op.cout_ff | at most 20 | 9.84, 14.98, 12.92, 11.83 | 60.7, 62.1, 82.3, 66.7 |
| gm_op.tau_ms | at least 10 | 98.9, 45.3, 50.8, 51.1 | 27.7, 23.6, 13.0, 20.0 |
| gm_op.phase_deg | at most 0.2 | 0.141, 0.135, 0.156, 0.161 | 0.172, 0.164, 0.192, 0.196 |
| gm_op.vds_margin_min_mv | at least 50 at ss_cold and ff_hot | 236, 105, 118, 58 | 158, 134, 154, 106 |
| gm_op.idd_ua | | 141.8, 102.5, 153.6, 201.7 | 135.0, 97.8, 146.2, 191.6 |
| gm_op.tau_ms, ff_hot at 1.62 V | at least 10 | 33.1 | 5.68 |
| gm_op.phase_deg, ff_hot at 1.62 V | at most 0.2 | 0.165 | 0.2006 |
| boost.boost_pm_deg | at least 45 | 63.5, 59.8, 61.5, 60.8 | 54.5 worst |
| boost, NMOS loops | | 63.5, 59.8, 61.5, 65.2 | |
| boost, PMOS loops | | 75.3, 76.3, 76.3, 60.8 | |
| gm_noise.vn_nv | at most 15 | 12.20, 12.52, 13.91, 12.32 | |
| gm_psrr.psrr_db, tt, 10 samples | at least 75 | 95.7 to 103.8 | |

The smallest margin is the load at ff_hot, 58 mV. The boost bench now also steps the held outputs by 10 mV differential at 1.2 us, after the NMOS loops have settled, and reads the PMOS boost outputs pgate_p and pgate_n. boost_pm_deg comes from the largest overshoot of the four loops, and the bench also prints the NMOS and PMOS figures apart (nboost_pm_deg, pboost_pm_deg). A step without overshoot reads 76.3 degrees, the bound of the conversion.

## 4 Leak

The leak bench at ss_hot, on the extracted core, reads a time constant of 3.75 ms against the 10 ms of leak_tau (1.23 to 1.63 ms over the four corners before this change, 3.25 ms for attempt 8 on the schematic). The other corners were not run. With 12.9 fF on each output at ss_hot, the leak rate of note 47 (0.0074 per ms for each fF, with about 22 fF-equivalent outside the transconductor outputs) predicts 3.9 ms, so the remaining leak lies outside the transconductor outputs, in the chopper's own nodes and the CMFB refresh, which were not separated. The row stays missed.

## 5 Crossed Corners

gm_op and boost were run on the extracted cell at the eleven crossings of doc/crossed_corners.md with `signoff sim benches/crossed.toml gm_op boost --samples 0`. The table below gives the range over the crossings against the same runs before this change.

| Figure | Row | Range | Missed at | Before |
|---|---|---|---|---|
| gm_op.tau_ms | at least 10 | 8.36 to 140.9 | sf_cold | 5.30 to 43.15, missed at 3 |
| gm_op.phase_deg | at most 0.2 | 0.126 to 0.208 | fs_hot | 0.151 to 0.259, missed at 3 |
| gm_op.vds_margin_min_mv | at least 50 | 2.4 to 251.4 | sf_cold, fs_hot (44.1) | 76.7 to 182.8, met |
| gm_op.cout_ff | at most 20 | 8.5 to 28.2 | sf_cold, ss_cold_rc_low (20.5) | |
| boost.boost_pm_deg | at least 45 | 51.4 to 68.3 | | 53.4 to 70.4, met |

ff_hot_lv, ss_hot_rc_low and ff_hot_rc_high now meet every row (tau 33.1, 18.2 and 79.3 ms, lag 0.165, 0.148 and 0.172 degree). At sf_cold the PMOS boost loops rail: the boost sinks keep 2.4 mV and the PMOS cascodes 20 mV of margin, and tau, cout_ff and the margin are all missed. At fs_hot the loads keep 44 mV and the PMOS loops read 51.4 degrees, the lowest of all. Both are the spread that note 47 expected, because the load's drain voltage is the VSG of a pfet_01v8 less the VGS of an nfet_01v8_lvt, and the sf and fs corners move those thresholds apart. No fix was tried. At ss_cold_rc_low the bias current is 1.35 times that at ss_cold, and cout_ff reads 20.5 fF.

## 6 Sizing for the Crossings

The PMOS load's drain-source voltage (the boost VSG less the follower VGS) ran on the schematic from 0.33 V at fs_hot to 0.67 V at sf_cold, where the loop railed. Most of that spread was temperature. ss_cold against ss_hot alone moved it by 0.20 V, in the opposite direction to the load's own saturation voltage, and the sf and fs skew added about 0.15 V. A boost device at higher current density has a flatter VSG over temperature, and a regular-Vt follower takes about 0.14 V off the voltage, which re-centres it. The attempts below were run on the schematic through gm_op at the four locked corners and the eleven crossings. The figure given is the smallest gm_op margin (mV) at the corners named.

| Attempt | Change against section 1 | Result |
|---|---|---|
| A | boost 5 / 2, one finger | voltage too high, sf_cold -69, sf_hot -60 |
| B | lvt follower 16 / 2 | sf_cold -55, ss_cold 40 |
| C | regular-Vt follower | voltage too low, ff_hot -93, fs_hot -89, sf_cold fixed (152) |
| D | lvt boost device | load voltage near 0 V at every corner |
| E, F | boost 2 / 2 and 1 / 2, regular-Vt follower | 0.06 V over temperature but too high, sf_hot -74 and -256 |
| G | boost 5 / 2, one finger, regular-Vt follower | every corner met, 53 at sf_cold with cout_ff 17.6 fF, lag 0.191 degree at fs_hot |
| G3, G4 | as G with boost 3 / 2 and 4 / 2 | sf_cold 14.5 and 35.8 |
| G, cascode 8 and 10 um | wider PMOS cascode raises pgate | sf_cold 72 and 87, cout_ff 16.6 and 16.1 fF |
| P1 | boost 5 / 2 in two fingers | ff_hot 41, fs_hot 40 |
| Q | boost 5 / 2.5 in two fingers, cascode 10 um | worst 83 (fs_hot, load), cout_ff 15.7 fF at worst |

Boost widths of 3.5 and 4 um in two fingers stopped ngspice with a BSIM parameter check on the 2 um pfet bin. No PMOS change moves the lag, which reads 0.191 degree at fs_hot on the schematic of G and about 0.208 extracted. The NMOS boost capacitors were therefore cut from 5 x 5 to 4.5 x 4.5 um, which lowers the lag at fs_hot by about 0.012 degree and costs about 10 degrees of NMOS boost margin (4 x 4 um would cost more). Attempt Q with those capacitors is kept.

The table below gives the kept design on the extracted cell at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/menta.toml gm_op boost`).

| Figure | Limit | Extracted |
|---|---|---|
| gm_op.tau_ms | at least 10 | 93.6, 46.4, 51.1, 48.5 |
| gm_op.phase_deg | at most 0.2 | 0.135, 0.129, 0.150, 0.155 |
| gm_op.cout_ff | at most 20 | 10.59, 12.53, 13.65, 12.64 |
| gm_op.vds_margin_min_mv | at least 50 at ss_cold and ff_hot | 254, 143, 154, 85 |
| boost.boost_pm_deg | at least 45 | 52.9, 48.9, 51.3, 56.1 |

The NMOS loops now set the boost margin, and the PMOS loops read 74.7 to 76.3 degrees. At ff_hot on 1.62 V tau is 33.3 ms and the lag 0.157 degree, and gm_noise is unchanged (12.20 to 13.91 nV/rtHz). The cell is 44326 um2, and `signoff run signoff/menta_core.toml` passes. Every crossing now meets every gm_op and boost row (doc/crossed_corners.md). The thinnest margins are the lag at fs_hot (0.1951 degree), cout_ff at sf_cold (19.14 fF) and the NMOS boost margin at ss_cold_hv (48.4 degrees).
