* MENTA transconductor input offset
* ---------------------------------------------------------------------------
* gm_offset.sp      input-referred offset from an operating point
* ---------------------------------------------------------------------------
* One mismatch sample. The outputs are held at vcmo by zero-volt sources,
* whose differential current over Gm at 1 Hz is the offset at the input.
* Reset is held, so vcmfb sits at vbn, and the CMFB senses vcmo.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice
.include ../ip/menta_cmfb.spice

* ---------------------------------------------------------------------------
* Supplies and static clocks
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vgen   gen   0  {vdd}
vgrst  grst  0  {vdd}
vgph1  gph1  0  0
vgph2  gph2  0  {vdd}
.include static_controls.spice

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xbias  vdd  0  en  vbp  vbpc  vbnc  vbn  vcmi  vcmo                   menta_bias
xgm    vdd  0  inp  inn  outp  outn  vbp  vbpc  vbnc  vbn  vcmfb      menta_gm
xcmfb  vdd  0  vcmo  vcmo  vcmo  vbn  phi1  phi2  rst  vcmfb          menta_cmfb

* thermopile
vin    tpp   tnn   dc 0  ac 1
vtn    tnn   vcmi  0
rtp    tpp   inp   2.5k
rtn    vcmi  inn   2.5k

* output hold
vholdp  outp  vcmo  0
vholdn  outn  vcmo  0

.control
set num_threads=1
op
let current = (i(vholdp) - i(vholdn))/2
set current = $&current
ac lin 1 1 1
let gm = real((i(vholdp) - i(vholdn))/2)
let offset_mv = $current/gm*1e3
let gm_us = gm*1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc

.end
