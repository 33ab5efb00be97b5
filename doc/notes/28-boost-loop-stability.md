# 28 Gain-boost loop stability

The boost bench steps the thermopile by 1 mV with the outputs held at vcmo and reads the boost outputs: the design as drawn overshoots by 29.7 to 36.4 percent and settles to 1 percent in 69 to 110 ns, an equivalent phase margin of 33.9 to 39.4 degrees, so its boost loops are stable but less damped than the step transients of note 20 suggested. A scratch loop-gain run with the loop broken at the cascode gate (voltage and current injection combined) gave 38.7 to 40.1 degrees at 20 to 28 MHz, so the step figure reads a few degrees low. With the compensation capacitors removed, as in note 20 attempt 1, the boost outputs oscillate by 0.2 to 0.5 V about their mean, the folding node swings by 138 to 330 mV against 1.2 mV, and the bench reads 181 to 380 percent, no settling within 1 us, and a negative equivalent margin. In the loop-gain run, compensation of 6 x 6 um gives 47.9 degrees at ss_cold, but gm_op then reads a lag of 0.2004 degree at ss_hot, so 45 degrees of margin and the 0.2 degree delay are not met together by a larger capacitor alone.

| Design | overshoot_pct | settle_ns | pm_deg |
|---|---|---|---|
| as drawn, tt, ss_cold, ss_hot, ff_hot | 33.8, 36.4, 34.8, 29.7 | 91, 105, 110, 69 | 36.0, 33.9, 35.1, 39.4 |
| no compensation | 181, 256, 380, 363 | over 1000 at all four | -21.0, -31.9, -42.3, -41.2 |

## Zero in the compensation

A res_high_po resistor (w = 0.35) was placed in series with each compensation capacitor, between the boost output and the gate of the MOS capacitor. At 85 kHz the capacitor still dominates the boost output, so gm_op reads the same lag within 0.0003 degree, while near the boost crossover the resistor adds a zero. The resistance cannot grow freely: above about 1/gm of the boost device the loop gain no longer falls past the zero, and a 40 um resistor makes both loops ring at tt and ss_cold. The 20 um resistor (20.9 kohm at tt in an ngspice operating point) is kept.

The table below gives pm_deg of the boost bench at tt, ss_cold, ss_hot and ff_hot. All rows but the last come from the schematic; the rows up to the kept one still carry the estimated wire loads and single fingers.

| Attempt | Change | pm_deg | Result |
|---|---|---|---|
| 1 | 8 um resistor, 8.9 kohm | 46.0, 43.2, 44.3, 49.0 | short of 45 at ss_cold and ss_hot |
| 2 | 16 um resistor, about 17 kohm | 52.7, 49.3, 50.6, 55.8 | met |
| 3 | 28 um resistor, about 30 kohm | 54.3, 50.3, 53.1, 60.0 | met, near the ringing edge |
| 4 | 40 um resistor, 40.8 kohm | -52.9, -59.0, 47.0, 54.6 | rings, 656 and 1036 percent overshoot |
| 5 | 20 um resistor, 20.9 kohm | 54.7, 51.0, 52.6, 58.3 | kept |
| 6 | on top of 5, drawn fingers, estimated wire loads removed | 63.0, 59.0, 60.5, 65.4 | schematic of the drawn cell |
| 7 | extracted layout of 6 | 59.0, 55.6, 57.2, 61.6 | met |

With the resistor of attempt 3, gm_op reads phase_deg of 0.161, 0.156, 0.184 and 0.179 at tt, ss_cold, ss_hot and ff_hot, as without it. The finger layout of attempt 6 halves the pair's drain junction on the folding node, which gives most of its gain over attempt 5. On the extracted layout of attempt 7, gm_op reads 0.171, 0.166, 0.195 and 0.190 degree. On an earlier drawing, whose source/drain met1 ran the full length of every finger, the boost bench read 53.3 degrees and gm_op 0.198 degree at ss_hot. A compensation capacitor of 4.7 x 4.7 um instead of 5 x 5 um, tried on that drawing, lowered the ss_hot lag only to 0.194 degree and cost 5 degrees at ss_cold (48.1), so it was not kept.
