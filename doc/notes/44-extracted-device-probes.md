# 44 Device probes on the extracted transconductor

gm_op reads the headroom of each transconductor device, and the load conductance behind rout_pmos_mohm and rout_nmos_mohm, through device probes such as @m.xgm.xtail.msky130_fd_pr__pfet_01v8[vds]. The extracted netlist of menta_gm numbers its devices (one per drawn finger), so these probes do not exist there. On the extracted layout, ngspice reports "no such device or model name" for each of them and vds_margin_min_mv stays at its start value of 1000. `signoff run` therefore voids every gm_op run on the extracted layout: the row core_gm_tau gave no value at any of the four corners, although `signoff sim` of the same deck prints tau_ms, cout_ff, gm_us and phase_deg.

The bench now reads the headroom with `show m : vds vdsat` after the operating point, and its post step (menta/headroom_post.py) takes the smallest margin over the transconductor devices and leaves out the dummies and MOS capacitors, whose drain and source are one net. Through `signoff sim` at ss_cold this gave 151.7 mV over the 20 devices of the schematic, as the device probes did, and 152.6 mV over the 102 fingers of the extracted layout, with no ngspice error. The reading drops rout_pmos_mohm and rout_nmos_mohm, which need the conductance of a named load.
