# 47 Gain-boosted PMOS cascode

A gain boost on each PMOS cascode of menta_gm lets a short, narrow cascode keep the output resistance, and so cuts the drain junction that the chopper swaps at every reference edge (note 21). The design was tried on a scratch copy of the schematic only. The drawn transconductor does not have this change, ip/menta_gm.spice is unchanged, and every figure below comes from a schematic run in which all cells, the transconductor included, were simulated from their schematics.

## 1 Circuit

Each PMOS cascode is one pfet_01v8_lvt finger of w = 6, l = 0.5 in place of w = 89.76, l = 6 in four fingers, which takes its drain diffusion from 12.6 to 1.7 um2. Its gate is driven by a boost amplifier instead of vbpc, and its n-well is tied to its source, the load node. With the well on vdd, the 0.6 V of source-bulk voltage at ss_cold raised the cascode's threshold until its gate pulled the boost output sink out of saturation (attempt 3).

A one-transistor PMOS boost on the load node sets the load's drain at its own source-gate voltage, which spreads too far over the corners (note 12, attempt 1 below). The boost device is therefore a pfet_01v8 driven from an nfet_01v8_lvt source follower on the load node, so the load's source-drain voltage is VSG of the boost less VGS of the follower. Both thresholds move the same way over the corners, and the spread of that voltage fell from 0.30 to 0.22 V. The boost amplifier has no cascode of its own. Its output is compensated like the NMOS side, with a 20 um res_high_po in series with a MOS capacitor, here a pfet_01v8 to vdd. Every new current comes from vbn, the port list is unchanged, and vbpc now serves only the tail cascode inside the cell.

The devices of one side are listed below (the n side is the same with outn and load_n).

| Instance | Device | w / l (um) | Current | Connection |
|---|---|---|---|---|
| xcascode_p_p | pfet_01v8_lvt | 6 / 0.5, one finger | 10 uA | outp to load_p, gate pgate_p, well on load_p |
| xshift_p | nfet_01v8_lvt | 4 / 2 | 1 uA | follower, gate load_p, source shift_p |
| xshift_sink_p | nfet_01v8 | 1.706 / 8 | 1 uA | a fifth of a vbn unit |
| xboost_p_p | pfet_01v8 | 20 / 2 | 3 uA | common source, gate shift_p, drain pgate_p |
| xboost_load_p_p | nfet_01v8 | 5.12 / 8 | 3 uA | three fifths of a vbn unit |
| xboost_zero_pp | res_high_po | 0.35 / 20 | | about 21 kohm, pgate_p to the capacitor |
| xboost_comp_pp | pfet_01v8 | 10 / 10 | | MOS capacitor to vdd, about 0.8 pF |

The supply current of the gm_op bench rises from 135.0 to 141.8 uA at tt and from 191.3 to 201.4 uA at ff_hot.

## 2 Attempts

Each attempt was run through gm_op at tt, ss_cold, ss_hot and ff_hot. The table below gives cout_ff, tau_ms and vds_margin_min_mv in that corner order, against the present schematic.

| Attempt | Change | cout_ff | tau_ms | vds_margin_min_mv |
|---|---|---|---|---|
| present | ip/menta_gm.spice | 41.1, 42.4, 59.4, 46.0 | 27.7, 23.5, 13.0, 20.0 | 158, 134, 153, 106 |
| 1 | cascode 6 / 0.5, pfet_01v8_lvt boost 10 / 2 on the load node with its own lvt cascode 9 / 2 on vbpc | 15.0, 65.1, 19.8, 15.1 | 107, 1.19, 61.3, 75.2 | 135, -95, 64, 93 |
| 2 | as 1, boost gate on a pfet_01v8_lvt follower above the load node, boost pfet_01v8 2 / 2 to 20 / 1 or pfet_01v8_lvt 1 / 4 and 2 / 4 (five runs) | 43 to 153 | 0.22 to 0.78 | -606 to -85 |
| 3 | as 1, nfet_01v8_lvt follower 4 / 2 below the load node, pfet_01v8 boost 10 / 2 | 14.7, 37.3, 18.5, 14.9 | 110, 11.4, 64.7, 86.0 | 184, -1, 135, 106 |
| 4 | as 3, boost 20 / 2, cascode well on the load node | 12.3, 18.4, 15.8, 13.0 | 113, 57.0, 64.5, 68.5 | 232, 100, 122, -1 |
| 5 | as 4 with boost 15 / 2, boost cascode 3 / 2 down to 1 / 2, main cascode 6 / 0.5 down to 4 / 0.5, or as 3 with boost 20 / 2 and main cascode 8 / 0.5 (five runs) | 21.1 to 30.7 at ss_cold | 44 to 113 | smallest 19 to 54 |
| 6 | as 4, boost 15 / 2 without its own cascode | 12.4, 20.9, 15.9, 12.9 | 108, 53.2, 61.0, 64.8 | 211, 84, 148, 90 |
| 7 | as 4, boost 20 / 2 without its own cascode | 12.3, 18.3, 15.9, 13.1 | 109, 56.0, 59.0, 54.9 | 233, 102, 121, 62 |
| 8 | as 7, MOS capacitor 5 x 5 to 10 x 10 um | 13.0, 19.1, 17.7, 14.9 | 109, 56.0, 59.0, 54.9 | 233, 102, 121, 62 |

In attempt 1 the load's source-drain voltage was 0.60, 0.70, 0.53 and 0.40 V. At ss_cold that left the cascode 0.11 V against a saturation voltage of 0.12 V, while ff_hot had no room to lower it, because the load there needs 0.36 V. In attempt 2 the follower added its VSG instead of taking it off, the boost could not carry its current with the load node above the output, and the loops railed with the cascodes in triode at every corner. Attempt 3 took the load's source-drain voltage to 0.56, 0.63, 0.47 and 0.44 V, and attempt 4 to 0.50, 0.59, 0.40 and 0.37 V. The body tie of attempt 4 lifted the cascode gate, and the boost's own cascode on vbpc then lost its margin at ff_hot. Narrowing either cascode (attempt 5) bought that margin back only with cout_ff above 20 fF at ss_cold, which grew as the main cascode narrowed. The cause of that growth was not analysed. Without the boost cascode (attempts 6 and 7) the boost is a plain common-source stage on an l = 8 sink, which still gives tau of 55 ms or more.

The PMOS boost loops of attempt 7 rang. A scratch copy of the boost bench (build/scratch/pboost/boost_p.sp) steps the held outputs by 10 mV differential and reads pgate_p, pgate_n and the load nodes, because an input step leaves the current of the PMOS branches fixed. It gave 42.8, 49.5, 33.0 and 9.1 degrees of equivalent phase margin (77.9 percent overshoot at ff_hot). The 10 x 10 um capacitor of attempt 8 gave 76.3, 75.4, 75.0 and 64.5 degrees and cost 0.7 to 1.8 fF of cout_ff. Attempt 8 is the design of section 1.

## 3 Transconductor Figures

The table below compares the rows that bind menta_gm at tt, ss_cold, ss_hot and ff_hot, for the present schematic and attempt 8.

| Figure | Limit | Present schematic | Attempt 8 |
|---|---|---|---|
| gm_op.cout_ff | at most 20 | 41.1, 42.4, 59.4, 46.0 | 13.0, 19.1, 17.7, 14.9 |
| gm_op.tau_ms | at least 10 | 27.7, 23.5, 13.0, 20.0 | 109, 56.0, 59.0, 54.9 |
| gm_op.phase_deg | at most 0.2 | 0.161, 0.153, 0.180, 0.185 | 0.161, 0.153, 0.180, 0.185 |
| gm_op.vds_margin_min_mv | at least 50 at ss_cold and ff_hot | 158, 134, 153, 106 | 233, 102, 121, 62 |
| gm_op.gm_us | | 339, 276, 320, 402 | 339, 276, 320, 402 |
| gm_noise.vn_nv | at most 15 | 12.20, 12.52, 13.91, 12.33 | 12.20, 12.53, 13.91, 12.33 |
| boost.boost_pm_deg (NMOS loops) | at least 45 | 60.9, 57.8, 58.7, 62.5 | 60.9, 57.8, 58.7, 62.5 |
| PMOS loops, scratch step bench | | | 76.3, 75.4, 75.0, 64.5 |

gm_op reads the lag and Gm with the outputs shorted to vcmo, where the PMOS cascodes carry no signal current, so those two figures cannot change. The smallest margin is the load at ff_hot, 62 mV. gm_psrr was run only without mismatch, where it reads above 250 dB for both designs, and its ten-sample row was not run.

## 4 Leak and Loop at ss_hot

The leak bench reads a time constant of 1.48 ms at ss_hot with the present schematic and 3.25 ms with attempt 8, against the 10 ms of leak_tau. Taken as a leak rate linear in the swapped capacitance, with cout_ff as that capacitance and the output-resistance share of gm_op removed, the two runs give 0.0074 per ms for each fF and leave about 22 fF-equivalent of leak outside the transconductor outputs (the other swapped nodes and the CMFB refresh, which were not separated). On that estimate the bench would read about 5.7 ms even with no output capacitance at all, so leak_tau cannot be met by the transconductor alone.

The loop bench was run at ss_hot with the three fixed-seed mismatch samples of loop_error_mismatch_hot (at most 1.0 degree). The present schematic was run with the first two samples only. The earlier column is a run with the same seeds of the readout schematic before notes 46 and 60. The table below gives the signed error in degrees.

| Run | Earlier schematic | Present schematic | Attempt 8 |
|---|---|---|---|
| nominal | +0.002 | +0.063 | +0.150 |
| sample 1 | -0.916 | -0.173 | +0.090 |
| sample 2 | +1.272 | -0.701 | -0.113 |
| sample 3 | +0.136 | not run | +0.195 |

Attempt 8 meets the row, with 0.195 degree at its worst sample. Measured from the nominal run of the same design, samples 1 and 2 move by -0.24 and -0.76 degree on the present schematic and by -0.06 and -0.26 degree with attempt 8, about a third, which fits the longer leak time constant. The present schematic already reads far less than the earlier one on both samples, so only part of the gain over -0.92 and +1.27 belongs to the PMOS boost. The nominal error rose by 0.09 degree with attempt 8, and the cause was not traced. The readout power at ss_hot rose from 0.258 to 0.270 mW (readout_power, at most 0.4 mW).

## 5 Landing

On the schematic, attempt 8 brings cout_ff under 20 fF at all four corners (19.1 fF at ss_cold) and keeps every other row that binds menta_gm. It also meets loop_error_mismatch_hot, but it leaves leak_tau at 3.25 ms. The change would need the following before it could land.

- Draw six new devices per side (follower, follower sink, boost, boost sink, resistor and MOS capacitor) and redraw each PMOS cascode as one finger in its own n-well on the load node, apart from the load's well on vdd.
- Keep the output wiring short. The drawn cell carries 14.6 fF of wiring on each output (note 40), so with 13.0 to 19.1 fF on the schematic the row gm_output_capacitance would still be missed on the extracted layout unless that wiring shrinks to a few fF.
- Stabilise the PMOS boost loops on the extracted layout. The step figure of 64.5 degrees at ff_hot needs a loop-gain run broken at the cascode gate, and the boost bench, which reads the NMOS loops alone, must also step the outputs and read the PMOS boost outputs.
- Run the crossed corners of note 60. The load's source-drain voltage is the difference of a PMOS and an NMOS threshold, which the four corners here move together, and at fs and sf they move apart. The 62 mV at ff_hot leaves 12 mV of room.
- Run gm_psrr with its ten mismatch samples, because the follower and the boost of each side are new mismatch sources on the load node.

Attempt 8 has since been drawn and is now the design of ip/menta_gm.spice and layout/menta_gm.py (note 48). The NMOS cascodes were shortened to l = 1 on the way, because the first drawing read 22.7 fF at ss_cold. The extracted cell reads cout_ff of 9.8 to 15.0 fF, a lag of 0.161 degree at worst, tau of 45 ms at worst and 58 mV of margin at ff_hot. The boost bench now steps the held outputs and reads the PMOS loops (60.8 degrees at ff_hot, the worst of them), gm_psrr reads 95.7 dB at worst over its ten samples at tt, and leak_tau reads 3.75 ms at ss_hot, still missed.
