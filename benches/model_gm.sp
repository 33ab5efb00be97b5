* MENTA transconductor and chopper figures for the loop model
* ---------------------------------------------------------------------------
* model_gm.sp      Gm at f, 3f and 5f, Rout, node capacitance, noise
* ---------------------------------------------------------------------------
* The chopper is held straight, so gmp drives intp. Reset is held, so vcmfb
* sits at vbn, and the CMFB senses vcmo as in gm_op.sp. The plates go to
* vcmo through bench inductors of 1 TH, which become 1 nH (the parameter
* lhold, set before a reset) where a figure needs the plates at AC ground.
* The refresh capacitor is a copy of the CMFB's, with the size given by
* cr_w and cr_l.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice
.include ../ip/menta_cmfb.spice
.include ../ip/menta_chopper.spice

.param cr_w  = 3.45
.param cr_l  = 3.45
.param lhold = 1e12

* ---------------------------------------------------------------------------
* Supplies and static clocks
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vgen   gen   0  {vdd}
vgrst  grst  0  {vdd}
vgph1  gph1  0  0
vgph2  gph2  0  {vdd}
.include static_controls.spice
vck    ck    0  {vdd}
vckb   ckb   0  0
vchrst chrst 0  0

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xbias  vdd  0  en  vbp  vbpc  vbnc  vbn  vcmi  vcmo                   menta_bias
xgm    vdd  0  inp  inn  gmp  gmn  vbp  vbpc  vbnc  vbn  vcmfb        menta_gm
xcmfb  vdd  0  vcmo  vcmo  vcmo  vbn  phi1  phi2  rst  vcmfb          menta_cmfb
xchop  vdd  0  gmp  gmn  intp  intn  ck  ckb  chrst  vcmo             menta_chopper

* wire loads of menta_readout
cw_gmp  gmp  0  5f
cw_gmn  gmn  0  5f

* thermopile, noiseless because its noise is added apart
vin    tpp   tnn   dc 0  ac 1
vtn    tnn   vcmi  0
rtp    tpp   inp   2.5k  noisy=0
rtn    vcmi  inn   2.5k  noisy=0

* plate hold
lholdp  intp  holdp  {lhold}
lholdn  intn  holdn  {lhold}
vholdp  holdp vcmo   0
vholdn  holdn vcmo   0
iprobe  intn  intp   ac 0
inode   gmn   gmp    ac 0

* refresh capacitor copy
xcr    crtop  0  sky130_fd_pr__cap_mim_m3_1  w={cr_w}  l={cr_l}
vcr    crtop  0  dc 0.9  ac 0

.control
set num_threads=1
op

* input noise at 85 kHz, plates open
noise v(intp, intn) vin lin 1 85k 85k
setplot noise1
let vn = inoise_spectrum*1e9
echo "vn_nv = $&vn"

* differential output resistance at 0.1 Hz
alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 0.1 0.1
let rout = real(v(intp) - v(intn))
let rout_mohm = rout*1e-6
echo "rout_mohm = $&rout_mohm"

* Capacitance of one transconductor-side chopper node with the plates at AC
* ground, 1 MHz. The current goes in at gmp and out at gmn, because vcmo is
* no AC ground.
alterparam lhold = 1e-9
reset
alter @vin[acmag] = 0
alter @inode[acmag] = 1
ac lin 1 1meg 1meg
let cnode_ff = imag(2/(v(gmp) - v(gmn)))/(2*pi*1e6)*1e15
echo "cnode_ff = $&cnode_ff"

* refresh capacitor at 85 kHz
alter @inode[acmag] = 0
alter @vcr[acmag] = 1
ac lin 1 85k 85k
let cr_ff = -imag(i(vcr))/(2*pi*85e3)*1e15
echo "cr_ff = $&cr_ff"

* Gm through the chopper at 85, 170, 255, 340 and 425 kHz
alter @vcr[acmag] = 0
alter @vin[acmag] = 1
ac lin 5 85k 425k
let gm = (i(vholdp) - i(vholdn))/2
let gm1_us = mag(gm[0])*1e6
let gm3_us = mag(gm[2])*1e6
let gm5_us = mag(gm[4])*1e6
let lag1_deg = -ph(gm[0])*180/pi
let lag3_deg = -ph(gm[2])*180/pi
let lag5_deg = -ph(gm[4])*180/pi
echo "gm1_us = $&gm1_us"
echo "gm3_us = $&gm3_us"
echo "gm5_us = $&gm5_us"
echo "lag1_deg = $&lag1_deg"
echo "lag3_deg = $&lag3_deg"
echo "lag5_deg = $&lag5_deg"
.endc

.end
