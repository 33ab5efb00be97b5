* ---------------------------------------------------------------------------
* menta_comparator.spice      StrongARM comparator with SR latch
* ---------------------------------------------------------------------------

.subckt menta_comparator vdd vss inp inn clk q qb

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* The integrator rests at the comparator threshold, and every integrator leak
* turns that threshold into an error, so the offset is set by a large pair
* ahead of the latch. The tail copies (vdd - vgs) / r_ref, so the drop on the
* equal load resistors, and with it the gain, follows the supply. The pair is
* lvt, so the tail keeps its saturation at ss_cold with the inputs 80 mV
* below vcmo, as they are for a few periods after reset.
xpre_ref      pre_ref   vdd       vss       sky130_fd_pr__res_high_po  w=0.35 l=260  $ about 300 kohm, 3.5 uA at tt
xpre_diode    pre_ref   pre_ref   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=4  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ mirror reference
xpre_tail     pre_tail  pre_ref   vss  vss  sky130_fd_pr__nfet_01v8  w=16 l=4  ad=4.64  as=4.64  pd=32.58 ps=32.58  $ twice the reference, 7 uA at tt, wide for a VDSsat near 90 mV at ss_cold
xpre_p        pre_n     inp       pre_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50  l=4  ad=14.5  as=14.5  pd=100.58  ps=100.58  $ 200 um2 for about 0.4 mV offset sigma, weak inversion for gain, lvt to lift the tail
xpre_n        pre_p     inn       pre_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=50  l=4  ad=14.5  as=14.5  pd=100.58  ps=100.58  $ matched to pre_p
xpre_load_p   pre_p     vdd       vss       sky130_fd_pr__res_high_po  w=0.69 l=260  $ about 150 kohm, 0.53 V drop and a gain of 11 at tt
xpre_load_n   pre_n     vdd       vss       sky130_fd_pr__res_high_po  w=0.69 l=260  $ matched to pre_load_p

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* pre_p above pre_n discharges side1 first, so side1 falls and sets q.
xtail       tail   clk    vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.1 mV decided within 1.6 ns at ss_cold
xinput_p    drain1 pre_p  tail   vss  sky130_fd_pr__nfet_01v8      w=8    l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 8 um2, its offset divided by the preamplifier gain
xinput_n    drain2 pre_n  tail   vss  sky130_fd_pr__nfet_01v8      w=8    l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to input_p
xlatch_n1   side1  side2  drain1 vss  sky130_fd_pr__nfet_01v8      w=2    l=0.3   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ regeneration, 0.6 um2 so that its mismatch stays small behind the preamplifier
xlatch_n2   side2  side1  drain2 vss  sky130_fd_pr__nfet_01v8      w=2    l=0.3   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matched to latch_n1
xlatch_p1   side1  side2  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.3   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ regeneration, 0.6 um2 so that its mismatch stays small behind the preamplifier
xlatch_p2   side2  side1  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.3   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matched to latch_p1

* ---------------------------------------------------------------------------
* Precharge while clk is low
* ---------------------------------------------------------------------------
xreset_s1   side1  clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 0.3 us precharge is ample
xreset_s2   side2  clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matched to reset_s1
xreset_d1   drain1 clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ clears the pair drains, no memory
xreset_d2   drain2 clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matched to reset_d1

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
* A NAND input loads its side by an amount that depends on the latch state,
* which held the old bit against 0.1 mV at ss_cold. Two inverters per side
* give both sides the same load whatever the latch holds.
xbuffer1a   side1  vss    vss    vdd  vdd  side1_n  sky130_fd_sc_hd__inv_1
xbuffer1b   side1_n vss   vss    vdd  vdd  set_n    sky130_fd_sc_hd__inv_1
xbuffer2a   side2  vss    vss    vdd  vdd  side2_n  sky130_fd_sc_hd__inv_1
xbuffer2b   side2_n vss   vss    vdd  vdd  clear_n  sky130_fd_sc_hd__inv_1

* Both sides precharge high, which the NAND pair reads as hold.
xset        set_n   qb    vss    vss  vdd  vdd  q   sky130_fd_sc_hd__nand2_1
xclear      clear_n q     vss    vss  vdd  vdd  qb  sky130_fd_sc_hd__nand2_1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwire_side1   side1   vss  2f
cwire_side2   side2   vss  2f
cwire_drain1  drain1  vss  1f
cwire_drain2  drain2  vss  1f
cwire_tail    tail    vss  1f
cwire_pre_p   pre_p   vss  2f
cwire_pre_n   pre_n   vss  2f
cwire_set     set_n   vss  1f
cwire_clear   clear_n vss  1f
cwire_q       q       vss  3f
cwire_qb      qb      vss  3f

.ends menta_comparator
