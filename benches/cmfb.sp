* MENTA common-mode loop stability
* ---------------------------------------------------------------------------
* cmfb.sp      common-mode loop gain and phase margin
* ---------------------------------------------------------------------------
* With phi2 held high and reset low, the sense and refresh capacitors are in
* parallel and the loop is continuous. It is broken at vcmfb: a 1 TH inductor
* carries the DC level to the transconductor, and an AC source injects
* through 1 F behind it. The CMFB side of the break drives a copy of the
* vcmfb gate load, and the return ratio is -v(vcmfb) / v(vcmfb_gm). The
* transconductor reaches the integrator through the static chopper.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice
.include ../ip/menta_cmfb.spice
.include ../ip/menta_chopper.spice
.include ../ip/menta_cint.spice

* ---------------------------------------------------------------------------
* Supplies and static clocks
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vgen   gen   0  {vdd}
vgrst  grst  0  0
vgph1  gph1  0  0
vgph2  gph2  0  {vdd}
vgck   gck   0  {vdd}
vgckb  gckb  0  0
.include static_controls.spice
xbck   gck   0  0  vclk  vclk  ck    sky130_fd_sc_hd__clkbuf_4
xbckb  gckb  0  0  vclk  vclk  ckb   sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xbias  vdd  0  en  vbp  vbpc  vbnc  vbn  vcmi  vcmo                       menta_bias
xgm    vdd  0  inp  inn  gmp  gmn  vbp  vbpc  vbnc  vbn  vcmfb_gm         menta_gm
xchop  vdd  0  gmp  gmn  intp  intn  ck  ckb  rst  vcmo                   menta_chopper
xcint  intp  intn                                                         menta_cint
xcmfb  vdd  0  intp  intn  vcmo  vbn  phi1  phi2  rst  vcmfb              menta_cmfb

* thermopile
rtp    vcmi  inp   2.5k
rtn    vcmi  inn   2.5k

* DC levels
lholdp  intp   vcmo  1e12
lholdn  intn   vcmo  1e12
lcmfb   vcmfb  vbn   1e12

* loop break
lbreak  vcmfb     vcmfb_gm  1e12
cinject inject    vcmfb_gm  1
vinject inject    0         dc 0  ac 1

* copy of the vcmfb gate load of the transconductor
vfold   fold_copy  0  0.4
xcopy_p fold_copy  vcmfb  0  0  sky130_fd_pr__nfet_01v8  w=8.54 l=8 nf=1 ad=2.477 as=2.477 pd=17.66 ps=17.66 m=3 mult=3
xcopy_n fold_copy  vcmfb  0  0  sky130_fd_pr__nfet_01v8  w=8.54 l=8 nf=1 ad=2.477 as=2.477 pd=17.66 ps=17.66 m=3 mult=3

.control
set num_threads=1
ac dec 50 10 1g
let loop = -v(vcmfb)/v(vcmfb_gm)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
* cph() starts from the phase at 10 Hz and can run a full turn off, so the
* margin is folded into -180 to 180 degrees.
let pm = 180 + phase_at_ugf
let pm = pm - 360*floor((pm + 180)/360)
let above = 2*ugf
meas ac peak_db max loop_db from=$&above to=1g
let dc_gain = loop_db[0]
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain"
echo "ugf_mhz = $&ugf_mhz"
echo "peak_above_ugf_db = $&peak_db"
echo "pm_deg = $&pm"
.endc

.end
