# 85 Chopper switch size

The chopper swaps the capacitance of its transconductor-side nodes between the plates at every reference edge, and the leak bench on the extracted core read a time constant of 3.31 to 3.91 ms with transmission gates of nfet_01v8_lvt 1.5 / 0.15 and pfet_01v8_lvt 2 / 0.35 (note 53 gives 7.5 fF per node). Four minimum nfet_01v8_lvt switches (0.42 / 0.15) without pfets were tried first, because the transconductor's output is a current source of several hundred megohms and a switch's resistance in series with it costs nothing while the switch conducts.

## 1 Switch Resistance

benches/chopper_switch.sp holds both sides of each switch at one level with 1 mV across it, turns on one group of switches at a time with its gate at vdd, and sweeps the level from 0.4 V below to 0.35 V above vdd/2. At 1.62 V that covers the transconductor's output window of 0.45 to 1.12 V at ss_cold. The table below gives the largest on-resistance of a chopper switch over the sweep, on the schematic (`signoff sim benches/crossed.toml chopper_switch --schematic --samples 0` at the locked corners and the eleven crossings).

| Corner | nfet alone, 0.42 / 0.15 | nfet 0.42 / 0.15 with pfet 0.42 / 0.35 |
|---|---|---|
| tt | 6.83 Mohm | 20.1 kohm |
| ss_cold | 288 Mohm | 84.7 kohm |
| ss_hot | 13.2 Mohm | 37.3 kohm |
| ff_hot | 61.3 kohm | 11.7 kohm |
| ss_cold_hv | 70.3 Mohm | 23.8 kohm |
| sf_cold | 38.0 Mohm | 39.2 kohm |
| fs_cold | 294 Mohm | 32.2 kohm |
| fs_hot | 14.6 Mohm | 25.2 kohm |
| sf_hot | 554 kohm | 25.0 kohm |
| ff_hot_lv | 716 kohm | 17.8 kohm |
| ff_cold_hv, ff_cold_rc_high | 463 kohm | 11.1 kohm |
| ff_hot_rc_high | 61.3 kohm | 11.7 kohm |
| ss_cold_rc_low | 288 Mohm | 84.7 kohm |
| ss_hot_rc_low | 13.2 Mohm | 37.3 kohm |

The nfet alone does not conduct over the window. At ss_cold its resistance is 4.4 kohm at 0.45 V, 3.9 Mohm at 0.91 V, 104 Mohm at 1.01 V and 286 Mohm at 1.11 V, because with its source near the top of the window the body effect lifts its threshold above the 1.62 V gate drive. Each side of the transconductor has about 1.2 Gohm of output resistance at ss_cold (gm_op tau of 46.4 ms on 20 pF), so the transconductor's own output conductance would take about a quarter of the signal current near the top of the window, and its 4 us time constant with the 13.6 fF output node is most of a half period. The nfet-only chopper was therefore not adopted.

## 2 Kept Design

Each chopper switch is now a transmission gate of minimum devices, nfet_01v8_lvt 0.42 / 0.15 and pfet_01v8_lvt 0.42 / 0.35, whose resistance stays under 85 kohm over the window at every corner above. The reset switches sit on the plates, which are not swapped, and keep their size and their pfets. They read 11.3 kohm at vdd/2 at ss_cold on the extracted cell (14.2 kohm at worst over the window), about 0.23 us on the 20 pF. An nfet alone of that size would also serve there (19.2 kohm at vdd/2 at ss_cold), but on the plate side their size does not enter the leak. The layout script draws the new sizes in the same floorplan, and the cell stays 125.22 um2, because the reset column and the clock straps set its outline. Every port now carries a pin shape on its metal. `signoff run signoff/menta_core.toml --only drc,lvs,pex` passes, and chopper_switch on the extracted cell gives the same figures as the schematic.

## 3 Figures

The table below gives the chopper's figures with the kept design, on the extracted core (`signoff sim ... --samples 0`).

| Figure | Limit | Corner | Before | Kept design |
|---|---|---|---|---|
| leak.tau_ms | at least 10 | tt, ss_cold, ss_hot, ff_hot | 3.31 to 3.91 | 4.65, 4.62, 4.50, 3.97 |
| chopper_charge.charge_fc | at most 0.15 | tt, ss_cold, ss_hot, ff_hot | 0.000, 0.000, 0.000, 0.001 | 0.000, 0.001, 0.000, 0.000 |
| refsel.delay_lo_ns, delay_hi_ns | at most 3 | ss_cold | | 0.50, 0.47 |
| kickback.kickback_fc | at most 0.15 | tt | | 0.0001 |

The leak runs above used the transconductor layout before note 86. With notes 86 and 87 drawn, leak reads 4.65 ms at tt and 3.97 ms at ff_hot, the same to 0.01 ms. leak_tau stays missed. The transconductor's 13.6 fF per output alone bounds the time constant at T C / (2 x 13.6 fF), 8.65 ms for 20 pF, and the CMFB refresh takes its share once per period, so no chopper reaches 10 ms. At the eleven crossings on the extracted chopper, chopper_charge reads 0 to 0.001 fC, refsel 0.18 to 0.50 ns and kickback 0.00002 to 0.0007 fC (doc/crossed_corners.md). chopper_charge reads the difference of four `meas find` values, so its figures are quantised to about 0.001 fC.
