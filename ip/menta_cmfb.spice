* ---------------------------------------------------------------------------
* menta_cmfb.spice      switched-capacitor common-mode feedback
* ---------------------------------------------------------------------------

.subckt menta_cmfb vdd vss outp outn vcmo vbn phi1 phi2 rst vcmfb

* ---------------------------------------------------------------------------
* Clock inverters
* ---------------------------------------------------------------------------
xphi1_inv_p  phi1b  phi1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives six small gates
xphi1_inv_n  phi1b  phi1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ drives six small gates
xphi2_inv_p  phi2b  phi2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives six small gates
xphi2_inv_n  phi2b  phi2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ drives six small gates

* ---------------------------------------------------------------------------
* Sense capacitors
* ---------------------------------------------------------------------------
xsense_p  outp  vcmfb  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 50 fF, sets the common-mode loop gain with the vcmfb gate load
xsense_n  outn  vcmfb  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 50 fF, matched to sense_p

* ---------------------------------------------------------------------------
* Refresh capacitors
* ---------------------------------------------------------------------------
* Each takes about Cr Vd / 2 from the integrator when phi2 ends, so they are
* kept at half the sense capacitors. Any charge lost from vcmfb in a period
* raises the output common mode by that charge over Cr.
xrefresh_p  refresh_top_p  refresh_bottom_p  sky130_fd_pr__cap_mim_m3_1  w=3.45 l=3.45  $ 25 fF, integrator leak Cr / 40 pF per period
xrefresh_n  refresh_top_n  refresh_bottom_n  sky130_fd_pr__cap_mim_m3_1  w=3.45 l=3.45  $ 25 fF, matched to refresh_p

* ---------------------------------------------------------------------------
* Precharge during phi1
* ---------------------------------------------------------------------------
* The lvt switches conduct at the 0.81 V mid-rail of ss_cold.
xprecharge_top_np    refresh_top_p     phi1   vcmo  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, charge injection under 0.1 fC
xprecharge_top_pp    refresh_top_p     phi1b  vcmo  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt length
xprecharge_top_nn    refresh_top_n     phi1   vcmo  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, charge injection under 0.1 fC
xprecharge_top_pn    refresh_top_n     phi1b  vcmo  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt length
xprecharge_bottom_p   refresh_bottom_p  phi1   vbn   vbn  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the vbn well
xprecharge_bottom_n   refresh_bottom_n  phi1   vbn   vbn  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the vbn well
xprecharge_bottom_pp  refresh_bottom_p  phi1b  vbn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, cancels the injection of the nfet
xprecharge_bottom_pn  refresh_bottom_n  phi1b  vbn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, cancels the injection of the nfet

* ---------------------------------------------------------------------------
* Share during phi2
* ---------------------------------------------------------------------------
xshare_top_np     refresh_top_p     phi2   outp   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, charge injection under 0.1 fC
xshare_top_pp     refresh_top_p     phi2b  outp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt length
xshare_top_nn     refresh_top_n     phi2   outn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, charge injection under 0.1 fC
xshare_top_pn     refresh_top_n     phi2b  outn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt length
xshare_bottom_p   refresh_bottom_p  phi2   vcmfb  vbn  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the vbn well
xshare_bottom_n   refresh_bottom_n  phi2   vcmfb  vbn  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the vbn well
xshare_bottom_pp  refresh_bottom_p  phi2b  vcmfb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, cancels the injection of the nfet
xshare_bottom_pn  refresh_bottom_n  phi2b  vcmfb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, cancels the injection of the nfet

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
xreset  vcmfb  rst  vbn  vbn  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the vbn well, 600 fF settles in well under a period

* ---------------------------------------------------------------------------
* Deep n-well
* ---------------------------------------------------------------------------
* The five nfets on vcmfb and the refresh bottom plates share one p-well,
* isolated by a deep n-well on vdd and tied to vbn, so their diffusions sit
* within a few mV of their body. On the substrate each minimum diffusion
* leaked about 8 pA at 125 C and pulled vcmfb low. The well junction leaks
* about 30 pA into vbn at ff_hot, 30 uV across the vbn filter.
* The kit's pw2dn diode stops the operating point of gm_op from converging,
* so the junction is represented by its capacitance alone.
cwell_pw  vbn  vdd  10f  $ p-well of 6 x 4 um to deep n-well, 9.2 fF at 1.4 V in the kit's pw2dn model

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------
cwire_vcmfb  vcmfb          vss  10f
cwire_top_p  refresh_top_p  vss  2f
cwire_top_n  refresh_top_n  vss  2f
cwire_phi1b  phi1b          vss  5f
cwire_phi2b  phi2b          vss  5f

.ends menta_cmfb
