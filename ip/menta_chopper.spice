* ---------------------------------------------------------------------------
* menta_chopper.spice      output chopper and integrator reset
* ---------------------------------------------------------------------------

.subckt menta_chopper vdd vss inp inn outp outn ck ckb rst vcmo

* ---------------------------------------------------------------------------
* Straight gates, on while ck is high
* ---------------------------------------------------------------------------
* The four gates are identical, so that their injected charge cancels between
* the plates. The transconductor side of each gate is its source.
xstraight_np  outp  ck    inp   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum lvt, the least charge swapped at each reference edge
xstraight_pp  outp  ckb   inp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum lvt, carries the top of the window where the nfet is off
xstraight_nn  outn  ck    inn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_np
xstraight_pn  outn  ckb   inn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_pp

* ---------------------------------------------------------------------------
* Crossed gates, on while ck is low
* ---------------------------------------------------------------------------
xcrossed_np   outn  ckb   inp   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_np
xcrossed_pp   outn  ck    inp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_pp
xcrossed_nn   outp  ckb   inn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_np
xcrossed_pn   outp  ck    inn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as straight_pp

* ---------------------------------------------------------------------------
* Integrator reset to vcmo
* ---------------------------------------------------------------------------
xreset_np     outp  rst   vcmo  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ chopper size, 0.5 us time constant on the 20 pF
xreset_pp     outp  rstb  vcmo  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ chopper size
xreset_nn     outn  rst   vcmo  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ chopper size
xreset_pn     outn  rstb  vcmo  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ chopper size
xreset_inv_n  rstb  rst   vss   vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ kit inv_1 size, drives two reset gates
xreset_inv_p  rstb  rst   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ kit inv_1 width, balances the 0.65 um nfet

.ends menta_chopper
