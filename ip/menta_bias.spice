* ---------------------------------------------------------------------------
* menta_bias.spice      beta-multiplier bias with start-up and references
* ---------------------------------------------------------------------------
* One unit is 4.6 uA at 27 C, at gm/ID near 6 (PMOS, l = 8) or 10 (NMOS,
* l = 8); the transconductor mirrors vbp and vbn in multiples of that unit.
* The device notes below give the sizes for 5 uA.

.subckt menta_bias vdd vss en vbp vbpc vbnc vbn vcmi vcmo

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
xenable_p  enb  en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, static
xenable_n  enb  en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static

xoff_core  core_gate  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the core off, leakage only when on
xoff_vbp   vbp_ref    en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the PMOS mirrors off
xoff_vbpc  vbpc       en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the PMOS cascodes off
xoff_vbn   vbn_ref    enb  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the NMOS mirrors off
xoff_vbnc  vbnc       enb  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the NMOS cascodes off

* ---------------------------------------------------------------------------
* Beta-multiplier core
* ---------------------------------------------------------------------------
* Both NMOS devices of the core run in weak inversion, so the current is
* n kT ln(12) / (q R). It follows 1/R rather than 1/R^2 over the resistor
* corners, which keeps the output resistance of the transconductor at the
* low-resistance corners. The vbn unit gets its own diode, because the core
* diode is far from the density of the sinks.
xcore_p_diode   core_gate  core_gate  vdd       vdd                        sky130_fd_pr__pfet_01v8_lvt  w=7.76 l=4 nf=1 ad=2.2504 as=2.2504 pd=16.1 ps=16.1  $ gm/ID 6.19 at 5 uA, lvt keeps the wide NMOS saturated at ss_cold
xcore_p_mirror  core_ref   core_gate  vdd       vdd                        sky130_fd_pr__pfet_01v8_lvt  w=7.76 l=4 nf=1 ad=2.2504 as=2.2504 pd=16.1 ps=16.1  $ gm/ID 6.19 at 5 uA, matched to the diode
xcore_n_diode   core_ref   core_ref   vss       vss                        sky130_fd_pr__nfet_01v8      w=42 l=2 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58  $ W/L of 21, weak inversion
xcore_n_wide    core_gate  core_ref   core_res  vss                        sky130_fd_pr__nfet_01v8      w=42 l=2 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 m=12 mult=12  $ twelve diodes, ln(12) n kT/q across the resistor
xcore_res       core_res   vss        vss       sky130_fd_pr__res_high_po                               w=0.35 l=18.5  $ about 20 kohm, 88 mV at 27 C

xvbn_source     vbn_ref    core_gate  vdd       vdd                        sky130_fd_pr__pfet_01v8_lvt  w=7.76 l=4 nf=1 ad=2.2504 as=2.2504 pd=16.1 ps=16.1  $ one core unit into the vbn diode, matched to the core mirror
xvbn_diode      vbn_ref    vbn_ref    vss       vss                        sky130_fd_pr__nfet_01v8      w=8.53 l=8 nf=1 ad=2.4737 as=2.4737 pd=17.64 ps=17.64  $ gm/ID 9.93 at 5 uA, the vbn unit

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The pull-up is weaker than the sense device by about six, so the start node
* falls to ground once the core conducts and the injector turns off.
xstart_pull_top     start_mid  enb      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, two of l = 8 in series for under 1 uA
xstart_pull_bottom  start      enb      start_mid  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ second half of the weak pull-up
xstart_sense        start      vbn_ref  vss        vss  sky130_fd_pr__nfet_01v8  w=8.54 l=8 nf=1 ad=2.477 as=2.477 pd=17.66 ps=17.66  $ one vbn unit, 5 uA once started
xstart_inject       core_gate  start    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pulls the PMOS diode on while the core is off
xstart_clear        start      enb      vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds the injector off while disabled

* ---------------------------------------------------------------------------
* Cascode and mirror gates
* ---------------------------------------------------------------------------
xvbp_diode    vbp_mid   vbp_ref  vdd      vdd  sky130_fd_pr__pfet_01v8      w=15.59 l=8 nf=1 ad=4.5211 as=4.5211 pd=31.76 ps=31.76  $ gm/ID 6.93 at 5 uA, the vbp unit
xvbp_cascode  vbp_ref   vbpc     vbp_mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.19 l=0.5 nf=1 ad=1.795 as=1.795 pd=12.96 ps=12.96  $ tail cascode density, so the vbp unit sees the drain voltage of the tail
xvbp_sink     vbp_ref   vbn_ref  vss      vss  sky130_fd_pr__nfet_01v8      w=8.54 l=8 nf=1 ad=2.477 as=2.477 pd=17.66 ps=17.66  $ one vbn unit, 5 uA into the vbp reference
* The lvt diode runs at the density of the PMOS cascodes, with its body on
* vdd as theirs is, so the load drains sit one drop of xvbpc_drop below vdd.
* Its current is half a core unit, which is PTAT and free of the resistor
* corner, plus the nearly constant bleed. The drop is 0.31 V at -40 C and
* 0.45 V at 125 C on a 1.62 V supply. A regular-Vt diode here moved the
* drop with the difference of the two threshold voltages and left the
* cascodes 13 mV at fs_hot.
xvbpc_drop    vbpc_top  vdd      vdd  sky130_fd_pr__res_high_po                           w=0.35 l=119  $ about 117 kohm
xvbpc_bleed   vbpc_top  bleed    vss  sky130_fd_pr__res_high_po                           w=0.35 l=1520  $ about 1.5 Mohm, 0.8 uA, a quarter of the drop at 1.62 V
xvbpc_switch  bleed     en       vss  vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, under 1 percent of the bleed
xvbpc_diode   vbpc      vbpc     vbpc_top vdd  sky130_fd_pr__pfet_01v8_lvt  w=22.44 l=6 nf=1 ad=6.5076 as=6.5076 pd=45.46 ps=45.46  $ one finger of a PMOS cascode at 2.5 uA, body on vdd as in the cascode
xvbpc_sink    vbpc      vbn_ref  vss      vss  sky130_fd_pr__nfet_01v8      w=4.504 l=8 nf=1 ad=1.306 as=1.306 pd=9.588 ps=9.588  $ half a vbn unit
xvbnc_source  vbnc      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=2.587 l=8 nf=1 ad=0.7501 as=0.7501 pd=5.753 ps=5.753  $ a fifth of a vbp unit
xvbnc_diode   vbnc      vbnc     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gm/ID 4.73 at 1 uA, about 0.3 V above an NMOS cascode

* ---------------------------------------------------------------------------
* Mirror gate filters
* ---------------------------------------------------------------------------
* The vbp reference sink has only 0.27 V of drain voltage at ss_cold and the
* core is not cascoded, so vbp and vbn move by 1 to 2 percent of a supply
* ripple. Each line leaves through 1 Mohm into the gate load of its mirrors,
* which is referred to its own rail, for a low-pass near 10 kHz (vbp) and
* 20 kHz (vbn). The off switches sit on the reference side, because their
* leakage at 125 C would drop tens of mV across the filter.
xvbp_filter  vbp_ref  vbp  vdd  sky130_fd_pr__res_high_po  w=0.35 l=1000  $ about 1 Mohm, over an n-well on vdd so that its own capacitance refers vbp to vdd
xvbn_filter  vbn_ref  vbn  vss  sky130_fd_pr__res_high_po  w=0.35 l=1000  $ about 1 Mohm, into the 7 pF of the sink gates

* ---------------------------------------------------------------------------
* Thermopile common mode
* ---------------------------------------------------------------------------
* vcmi is 0.44 V at 27 C rather than 0.4 V. The higher drain voltage of the
* input pair keeps its delay under 0.2 degree at ff_hot.
xvcmi_source  vcmi  vbp  vdd  vdd                        sky130_fd_pr__pfet_01v8  w=5.91 l=8 nf=1 ad=1.7139 as=1.7139 pd=12.4 ps=12.4  $ gm/ID 6.75 at 2 uA
xvcmi_res     vcmi  vss  vss  sky130_fd_pr__res_high_po                           w=0.35 l=240  $ 0.44 V at 27 C, PTAT

* ---------------------------------------------------------------------------
* Integrator common mode
* ---------------------------------------------------------------------------
xdivider_top         divider_high  enb          vdd  vdd                        sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, under 1 percent of the divider
xdivider_bottom      divider_low   en           vss  vss                        sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, under 1 percent of the divider
xdivider_res_top     divider_high  half_vdd     vss  sky130_fd_pr__res_high_po                           w=0.35 l=300  $ 3 uA through the divider at 1.8 V
xdivider_res_bottom  half_vdd      divider_low  vss  sky130_fd_pr__res_high_po                           w=0.35 l=300  $ matched to the top half

* Two-stage buffer: the feedback input sits on the mirror-diode side, and the
* PMOS output device runs at the density of the mirror, so the buffer has no
* systematic offset.
xbuffer_tail    buffer_tail   vbn_ref       vss                         vss                        sky130_fd_pr__nfet_01v8      w=4.543 l=8 nf=1 ad=1.318 as=1.318 pd=9.667 ps=9.667  $ half a vbn unit
xbuffer_in_fb   buffer_diode  vcmo          buffer_tail                 vss                        sky130_fd_pr__nfet_01v8_lvt  w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ weak inversion, wide so that the tail keeps its headroom at ss_hot with low resistors
xbuffer_in_ref  buffer_first  half_vdd      buffer_tail                 vss                        sky130_fd_pr__nfet_01v8_lvt  w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ weak inversion, wide so that the tail keeps its headroom at ss_hot with low resistors
xbuffer_load    buffer_diode  buffer_diode  vdd                         vdd                        sky130_fd_pr__pfet_01v8_lvt  w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ gm/ID 9.36 at 1.25 uA
xbuffer_mirror  buffer_first  buffer_diode  vdd                         vdd                        sky130_fd_pr__pfet_01v8_lvt  w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ gm/ID 9.36 at 1.25 uA
xbuffer_drive   vcmo          buffer_first  vdd                         vdd                        sky130_fd_pr__pfet_01v8_lvt  w=25.6 l=2 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78  $ eight mirror units, 10 uA
xbuffer_sink    vcmo          vbn_ref       vss                         vss                        sky130_fd_pr__nfet_01v8      w=8.54 l=8 nf=1 ad=2.477 as=2.477 pd=17.66 ps=17.66 m=2 mult=2  $ two vbn units, 10 uA, sinks the transconductor common-mode error during reset
xbuffer_comp    vcmo          buffer_zero   sky130_fd_pr__cap_mim_m3_1                                                          w=22 l=22  $ 1 pF Miller capacitor, GBW near 4 MHz
xbuffer_null    buffer_zero   buffer_first  vss                         sky130_fd_pr__res_high_po                               w=0.35 l=40  $ 40 kohm, above 1/gm of the output device

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------
cwire_vbp   vbp   vss  10f
cwire_vbpc  vbpc  vss  10f
cwire_vbnc  vbnc  vss  5f
cwire_vbn   vbn   vss  10f
cwire_vcmi  vcmi  vss  5f
cwire_vcmo  vcmo  vss  10f

.ends menta_bias
