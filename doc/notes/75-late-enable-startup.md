# 75 Start-up from a late enable

The first start-up deck raised en through 1 kohm from the supply ramp itself. The ramp then starts the beta-multiplier without help, so with the injector removed (tests/faults/no_startup.patch) bias_startup still read 0 us at tt, ss_hot and ff_hot, and the fault was caught at ss_cold only. A logic pin holds en low until the supply has settled, and a core that is off at that moment has only the injector to leave its off state.

benches/startup.sp now runs a second copy of the bias and its transconductor load in the same transient. A kit inverter (sky130_fd_sc_hd__inv_1) on the same ramped supply holds its en low through the 50 us ramp, and its input falls with a 1 ns edge at 100 us. The late case is timed from the measured en edge at half the supply, and the ramp case from the end of the ramp as before. settle_us is the worse of the two. A core that never enters the 5% band reads the whole run after its reference edge (150 us for the ramp case, 100 us for the late case). Before the edge the late core reads 12 uV across its resistor at tt, so it is held off.

The table below gives `signoff sim signoff/menta.toml startup --corner CORNER` on the schematic bias with the extracted transconductor, on the design and on a copy with the fault patch applied (`patch -p1`). Figures are in us.

| Corner | Design, ramp | Design, late | Fault, ramp | Fault, late | Fault caught |
|---|---|---|---|---|---|
| tt | 0 | 0.132 | 0.375 | 100.0 | yes |
| ss_cold | 0 | 0.484 | 150 | 100.0 | yes |
| ss_hot | 0 | 0.263 | 0 | 20.36 | yes, by 0.36 us |
| ff_hot | 0 | 0.169 | 0 | 4.15 | no |

The fault is caught at tt, ss_cold and ss_hot. At 125 C the core leaves its off state without the injector, within 4.15 us of the en edge at ff_hot and within 20.36 us at ss_hot, only just outside the 20 us limit. The path that starts it there was not examined. Neither of these reflects on the design, whose late case settles within 0.5 us at every corner.
