* ---------------------------------------------------------------------------
* menta_gm.spice      folded-cascode transconductor
* ---------------------------------------------------------------------------
* The NMOS cascodes are gain-boosted, because the drain resistance of the
* input pair (9 to 15 kohm) leaves a plain folded cascode near 10 Mohm per
* output. Each boost amplifier is one common-source device with its own
* cascode on vbnc, and it sets the folding node. Above its own pole the boost
* amplifier is an integrator, so the folding node looks inductive and the
* drain conductance of the pair takes a quadrature share of the signal: the
* phase lag at 85 kHz grows with the pair's drain conductance and with the
* capacitance on the boost output. Finger counts and junction areas are
* those of the drawn fingers, each of which shares its strips with the next.

.subckt menta_gm vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmfb

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
xtail          tail_source  vbp   vdd          vdd  sky130_fd_pr__pfet_01v8      w=249.44 l=8 nf=16 ad=34.9216 as=34.9216 pd=253.92 ps=253.92  $ gm/ID 6.93 at 80 uA, sixteen fingers of one vbp unit
xtail_cascode  tail         vbpc  tail_source  vdd  sky130_fd_pr__pfet_01v8_lvt  w=99.2 l=0.5 nf=8 ad=13.888 as=13.888 pd=101.44 ps=101.44  $ gm/ID 12.03 at 80 uA, lvt so that vbpc stays above ground at ss_cold

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* Both devices share one well tied to the tail, which removes the body effect
* from the ss_cold headroom and keeps the well off the supply.
xpair_p  fold_n  inp  tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=952.8 l=0.5 nf=16 ad=133.392 as=133.392 pd=957.28 ps=957.28  $ gm/ID 19.1 at 40 uA, sixteen fingers in a common centroid, l of 0.5 halves the drain conductance for the phase lag, Cin under 1 pF
xpair_n  fold_p  inn  tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=952.8 l=0.5 nf=16 ad=133.392 as=133.392 pd=957.28 ps=957.28  $ gm/ID 19.1 at 40 uA, sixteen fingers in a common centroid, l of 0.5 halves the drain conductance for the phase lag, Cin under 1 pF

* ---------------------------------------------------------------------------
* Folding sinks
* ---------------------------------------------------------------------------
xsink_p       fold_p  vbn    vss  vss  sky130_fd_pr__nfet_01v8  w=59.71 l=8 nf=7 ad=8.3594 as=8.3594 pd=61.67 ps=61.67  $ gm/ID 9.93 at 35 uA, seven fingers of one vbn unit, long L for output resistance
xsink_n       fold_n  vbn    vss  vss  sky130_fd_pr__nfet_01v8  w=59.71 l=8 nf=7 ad=8.3594 as=8.3594 pd=61.67 ps=61.67  $ gm/ID 9.93 at 35 uA, seven fingers of one vbn unit, long L for output resistance
xsink_cmfb_p  fold_p  vcmfb  vss  vss  sky130_fd_pr__nfet_01v8  w=25.59 l=8 nf=3 ad=3.5826 as=3.5826 pd=26.43 ps=26.43  $ gm/ID 9.93 at 15 uA, three fingers of one vbn unit, 30 percent of the sink under common-mode control for common-mode accuracy
xsink_cmfb_n  fold_n  vcmfb  vss  vss  sky130_fd_pr__nfet_01v8  w=25.59 l=8 nf=3 ad=3.5826 as=3.5826 pd=26.43 ps=26.43  $ gm/ID 9.93 at 15 uA, three fingers of one vbn unit, 30 percent of the sink under common-mode control for common-mode accuracy

* ---------------------------------------------------------------------------
* NMOS cascodes and their boost amplifiers
* ---------------------------------------------------------------------------
xcascode_n_p        outp         ngate_p      fold_p       vss  sky130_fd_pr__nfet_01v8      w=6.39 l=1 nf=1 ad=1.8531 as=1.8531 pd=13.36 ps=13.36  $ gm/ID 15.11 at 10 uA, l of 1 keeps the gate small, which lowers the output capacitance and the lag
xcascode_n_n        outn         ngate_n      fold_n       vss  sky130_fd_pr__nfet_01v8      w=6.39 l=1 nf=1 ad=1.8531 as=1.8531 pd=13.36 ps=13.36  $ gm/ID 15.11 at 10 uA, l of 1 keeps the gate small, which lowers the output capacitance and the lag
xboost_n_p          boost_mid_p  fold_p       vss          vss  sky130_fd_pr__nfet_01v8_lvt  w=31.88 l=2 nf=2 ad=4.4632 as=4.4632 pd=32.44 ps=32.44  $ gm/ID 22.74 at 3 uA, lvt puts the folding node 0.35 to 0.5 V, l of 2 cuts its gate load on the folding node by four
xboost_n_n          boost_mid_n  fold_n       vss          vss  sky130_fd_pr__nfet_01v8_lvt  w=31.88 l=2 nf=2 ad=4.4632 as=4.4632 pd=32.44 ps=32.44  $ gm/ID 22.74 at 3 uA, lvt puts the folding node 0.35 to 0.5 V, l of 2 cuts its gate load on the folding node by four
xboost_cascode_n_p  ngate_p      vbnc         boost_mid_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.88 l=2 nf=1 ad=1.1252 as=1.1252 pd=8.34 ps=8.34  $ gm/ID 15 at 3 uA, lvt leaves the boost device 0.3 V at ss_cold, small so that its source pole stays far above the boost loop
xboost_cascode_n_n  ngate_n      vbnc         boost_mid_n  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.88 l=2 nf=1 ad=1.1252 as=1.1252 pd=8.34 ps=8.34  $ gm/ID 15 at 3 uA, lvt leaves the boost device 0.3 V at ss_cold, small so that its source pole stays far above the boost loop
xboost_load_n_p     ngate_p      vbp          vdd          vdd  sky130_fd_pr__pfet_01v8      w=9.24 l=8 nf=1 ad=2.6796 as=2.6796 pd=19.06 ps=19.06  $ gm/ID 6.89 at 3 uA, three fifths of a vbp unit
xboost_load_n_n     ngate_n      vbp          vdd          vdd  sky130_fd_pr__pfet_01v8      w=9.24 l=8 nf=1 ad=2.6796 as=2.6796 pd=19.06 ps=19.06  $ gm/ID 6.89 at 3 uA, three fifths of a vbp unit
* The boost loops oscillate without these capacitors. Their size is the
* smallest that settles a step at every corner, because a larger one adds
* phase lag at 85 kHz. The resistor in series puts a zero near the crossover
* of the boost loop. Twice its length makes the loop ring at tt and ss_cold.
xboost_zero_p  ngate_p  comp_p  vss  sky130_fd_pr__res_high_po  w=0.35 l=20  $ about 21 kohm, a zero near the boost loop crossover for phase margin
xboost_comp_p  vss  comp_p  vss  vss  sky130_fd_pr__nfet_01v8  w=4.5 l=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about 0.16 pF MOS capacitor, boost loop stability against phase lag
xboost_zero_n  ngate_n  comp_n  vss  sky130_fd_pr__res_high_po  w=0.35 l=20  $ about 21 kohm, a zero near the boost loop crossover for phase margin
xboost_comp_n  vss  comp_n  vss  vss  sky130_fd_pr__nfet_01v8  w=4.5 l=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about 0.16 pF MOS capacitor, boost loop stability against phase lag

* ---------------------------------------------------------------------------
* PMOS loads, cascodes and their boost amplifiers
* ---------------------------------------------------------------------------
* Each boost amplifier holds its load's drain at the VSG of the boost device
* less the VGS of an nfet follower. A narrow boost device at high current
* density keeps that voltage nearly flat over temperature, and the sf and fs
* corners, which move the two thresholds apart, then still leave the load
* and the boost sink in saturation. Each cascode well is tied to its own load node,
* because with the well on vdd the body effect at ss_cold pulled the cascode
* gate down until the boost sink left saturation.
xload_p          load_p   vbp      vdd      vdd     sky130_fd_pr__pfet_01v8      w=62.08 l=16 nf=4 ad=8.6912 as=8.6912 pd=63.2 ps=63.2  $ gm/ID 6.92 at 10 uA, L of 16 for output resistance
xload_n          load_n   vbp      vdd      vdd     sky130_fd_pr__pfet_01v8      w=62.08 l=16 nf=4 ad=8.6912 as=8.6912 pd=63.2 ps=63.2  $ gm/ID 6.92 at 10 uA, L of 16 for output resistance
xcascode_p_p     outp     pgate_p  load_p   load_p  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one short finger keeps the output junction at 2.9 um2, 10 um keeps the boost sink in saturation at sf_cold
xcascode_p_n     outn     pgate_n  load_n   load_n  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one short finger keeps the output junction at 2.9 um2, 10 um keeps the boost sink in saturation at sf_cold
xshift_p         vdd      load_p   shift_p  vss     sky130_fd_pr__nfet_01v8      w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA follower, regular Vt takes 0.14 V off the load's VSD
xshift_n         vdd      load_n   shift_n  vss     sky130_fd_pr__nfet_01v8      w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA follower, regular Vt takes 0.14 V off the load's VSD
xshift_sink_p    shift_p  vbn      vss      vss     sky130_fd_pr__nfet_01v8      w=1.706 l=8 nf=1 ad=0.4947 as=0.4947 pd=3.992 ps=3.992  $ 1 uA, a fifth of a vbn unit
xshift_sink_n    shift_n  vbn      vss      vss     sky130_fd_pr__nfet_01v8      w=1.706 l=8 nf=1 ad=0.4947 as=0.4947 pd=3.992 ps=3.992  $ 1 uA, a fifth of a vbn unit
xboost_p_p       pgate_p  shift_p  vdd      vdd     sky130_fd_pr__pfet_01v8      w=5 l=2.5 nf=2 ad=0.7 as=0.7 pd=5.56 ps=5.56  $ 3 uA, a narrow device flattens the load's VSD over temperature, two fingers share the drain
xboost_p_n       pgate_n  shift_n  vdd      vdd     sky130_fd_pr__pfet_01v8      w=5 l=2.5 nf=2 ad=0.7 as=0.7 pd=5.56 ps=5.56  $ 3 uA, a narrow device flattens the load's VSD over temperature, two fingers share the drain
xboost_load_p_p  pgate_p  vbn      vss      vss     sky130_fd_pr__nfet_01v8      w=5.118 l=8 nf=1 ad=1.4842 as=1.4842 pd=10.816 ps=10.816  $ 3 uA, three fifths of a vbn unit in one finger, because a 1.706 um finger lies outside the model bin of 5.118 um
xboost_load_p_n  pgate_n  vbn      vss      vss     sky130_fd_pr__nfet_01v8      w=5.118 l=8 nf=1 ad=1.4842 as=1.4842 pd=10.816 ps=10.816  $ 3 uA, three fifths of a vbn unit in one finger, because a 1.706 um finger lies outside the model bin of 5.118 um
* With 5 x 5 um capacitors the PMOS boost loops rang at ff_hot (9 degrees of
* equivalent margin). The capacitors are pfets in the supply well.
xboost_zero_pp   pgate_p  pcomp_p  vss              sky130_fd_pr__res_high_po    w=0.35 l=20  $ about 21 kohm, a zero near the boost loop crossover for phase margin
xboost_comp_pp   vdd      pcomp_p  vdd      vdd     sky130_fd_pr__pfet_01v8      w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.8 pF MOS capacitor, boost loop stability
xboost_zero_pn   pgate_n  pcomp_n  vss              sky130_fd_pr__res_high_po    w=0.35 l=20  $ about 21 kohm, a zero near the boost loop crossover for phase margin
xboost_comp_pn   vdd      pcomp_n  vdd      vdd     sky130_fd_pr__pfet_01v8      w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.8 pF MOS capacitor, boost loop stability

.ends menta_gm
