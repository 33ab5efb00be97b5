# 79 Chopper charge deck at ff_hot inside the model

With the minimum chopper gates of note 85, the model's copy of benches/chopper_charge.sp stopped at ff_hot with "Timestep too small" at 14.7 us, on the node of the 0 V source that held rst low. The loop bench at ff_hot therefore gave no figure, while the same deck in signoff/menta_core.toml ran at every corner. The two runs differ only in the kit clock buffers: the core configuration simulates sky130_fd_sc_hd__clkbuf_2 with its extracted parasitics, the model its schematic, so the clock edges and the step sequence differ, and the deck's tight tolerances (reltol 1e-6, chgtol 1e-18) left no room at the rst pin, which the source held without any impedance.

rst is now driven low through a kit clkbuf_2, as in the loop's clocks. The buffer alone moved the failure to the next clock edge (14.706 us, on the ckb source) in the model's copy at ff_hot. With 100 ohm in front of every buffer input the deck then ran, and gear integration was added on top, because the failure had moved from edge to edge with small changes of the netlist. With both, the deck runs in the model's set-up at all four corners (0.000120, 0.000135, 0.000159 and 0.000176 fC at tt, ss_cold, ss_hot and ff_hot, scratch copies with the model's netlists) and with mismatch at tt, ss_hot and ff_hot for seeds 1 to 3 (0.005 to 0.075 fC). Gear and trapezoidal integration agree to four digits at every corner where both run. `signoff sim signoff/menta_core.toml chopper_charge` reads 0.00013 to 0.00018 fC over the four corners on the extracted chopper.
