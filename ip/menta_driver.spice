* ---------------------------------------------------------------------------
* menta_driver.spice      tapered heater driver with enable
* ---------------------------------------------------------------------------

.subckt menta_driver vdd vss en chop in heat

* ---------------------------------------------------------------------------
* Input chop
* ---------------------------------------------------------------------------
* chop moves only while in is low, in the low half of the drive.
xchop       in     chop   vss    vss  vdd  vdd  chopped  sky130_fd_sc_hd__xor2_1  $ smallest kit XOR, about 12 fF of NAND gate and wire to drive

* ---------------------------------------------------------------------------
* Enable gate
* ---------------------------------------------------------------------------
* gate1 is chopped NAND en, and three inversions follow, so heat = (in XOR chop) AND en.
xgate_p_in  gate1  chopped vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ about 10 fF per input for the XOR
xgate_p_en  gate1  en      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ matches the chopped branch
xgate_n_in  gate1  chopped gstack vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, pull-down near the pull-up
xgate_n_en  gstack en      vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, pull-down near the pull-up

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* The taper is about 5 per stage from the NAND through to the output pair.
xstage2_p   gate2  gate1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=4    $ 20 um, a fifth of the predriver gates
xstage2_n   gate2  gate1  vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=1    $ 5 um, p/n 4 for even edges

* ---------------------------------------------------------------------------
* Skewed predrivers
* ---------------------------------------------------------------------------
* The output pfet gate rises fast and falls slowly, the nfet gate the other
* way round, so the output devices break before they make and the crowbar
* current through the 1 nH supply stays small.
xpdrive_p   gate_p gate2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=18   $ 90 um, turns the output pfet off fast
xpdrive_n   gate_p gate2  vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1    $ weak, turns the output pfet on late
xndrive_p   gate_n gate2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1    $ weak, turns the output nfet on late
xndrive_n   gate_n gate2  vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=4    $ 20 um, turns the output nfet off fast

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
xout_p      heat   gate_p vdd    vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=112  $ 560 um, Ron 7.5 ohm at ss_cold and ss_hot
xout_n      heat   gate_n vss    vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  m=30   $ 150 um, Ron 5.1 ohm at ss_cold and 7.8 at ss_hot

* ---------------------------------------------------------------------------
* Local supply decoupling
* ---------------------------------------------------------------------------
* The edge charge comes from here rather than through the shared 2 ohm and
* 1 nH, which otherwise ring the readout supply by 60 mV at every edge.
xdecap      vss    vdd    vss    vss  sky130_fd_pr__nfet_01v8  w=10   l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=12   $ 10 pF MOS cap, 1200 um2

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwire_chopped chopped vss  2f
cwire_gate1   gate1   vss  3f
cwire_gate2   gate2   vss  8f
cwire_gate_p  gate_p  vss  20f
cwire_gate_n  gate_n  vss  8f
cwire_heat    heat    vss  60f

.ends menta_driver
