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
xcascode_n_p        outp         ngate_p      fold_p       vss  sky130_fd_pr__nfet_01v8      w=11.28 l=2 nf=1 ad=3.2712 as=3.2712 pd=23.14 ps=23.14  $ gm/ID 15.11 at 10 uA, l of 2 keeps the boost output and the output node small
xcascode_n_n        outn         ngate_n      fold_n       vss  sky130_fd_pr__nfet_01v8      w=11.28 l=2 nf=1 ad=3.2712 as=3.2712 pd=23.14 ps=23.14  $ gm/ID 15.11 at 10 uA, l of 2 keeps the boost output and the output node small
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
xboost_comp_p  vss  comp_p  vss  vss  sky130_fd_pr__nfet_01v8  w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 0.2 pF MOS capacitor, boost loop stability against phase lag
xboost_zero_n  ngate_n  comp_n  vss  sky130_fd_pr__res_high_po  w=0.35 l=20  $ about 21 kohm, a zero near the boost loop crossover for phase margin
xboost_comp_n  vss  comp_n  vss  vss  sky130_fd_pr__nfet_01v8  w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 0.2 pF MOS capacitor, boost loop stability against phase lag

* ---------------------------------------------------------------------------
* PMOS loads and cascodes
* ---------------------------------------------------------------------------
xload_p       load_p  vbp   vdd     vdd  sky130_fd_pr__pfet_01v8      w=62.08 l=16 nf=4 ad=8.6912 as=8.6912 pd=63.2 ps=63.2  $ gm/ID 6.92 at 10 uA, L of 16 for output resistance
xload_n       load_n  vbp   vdd     vdd  sky130_fd_pr__pfet_01v8      w=62.08 l=16 nf=4 ad=8.6912 as=8.6912 pd=63.2 ps=63.2  $ gm/ID 6.92 at 10 uA, L of 16 for output resistance
xcascode_p_p  outp    vbpc  load_p  vdd  sky130_fd_pr__pfet_01v8_lvt  w=89.76 l=6 nf=4 ad=12.5664 as=12.5664 pd=90.88 ps=90.88  $ gm/ID 10 at 10 uA, lvt for headroom, l of 6 trades output resistance for drain capacitance
xcascode_p_n  outn    vbpc  load_n  vdd  sky130_fd_pr__pfet_01v8_lvt  w=89.76 l=6 nf=4 ad=12.5664 as=12.5664 pd=90.88 ps=90.88  $ gm/ID 10 at 10 uA, lvt for headroom, l of 6 trades output resistance for drain capacitance

.ends menta_gm
