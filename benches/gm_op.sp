* MENTA transconductor operating point
* ---------------------------------------------------------------------------
* gm_op.sp      transconductor bias, headroom, Gm and output resistance
* ---------------------------------------------------------------------------
* Reset is held, so vcmfb sits at vbn. The outputs go to vcmo through bench
* inductors of 1 TH, a short at DC and open at the 0.1 Hz where Rout is read.
* The CMFB senses vcmo instead of the outputs, because in the readout its
* capacitors sit on the integrator side of the chopper and would otherwise
* be counted in the output-node capacitance.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice
.include ../ip/menta_cmfb.spice

* ---------------------------------------------------------------------------
* Supplies and clocks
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

* thermopile, 5 kohm split over both pins, driven differentially in AC
vinp   tpp   vcmi  dc 0  ac 0.5
vinn   tnn   vcmi  dc 0  ac 0.5 180
rtp    tpp   inp   2.5k
rtn    tnn   inn   2.5k

* output hold
lholdp  outp  holdp  1e12
lholdn  outn  holdn  1e12
vholdp  holdp vcmo   0
vholdn  holdn vcmo   0
iprobe  outn  outp   ac 0
inode   0     outp   ac 0

.control
set num_threads=1
op

* supply current and bias
let idd = -i(vsup)*1e6
echo "idd_ua = $&idd"
echo "vbp_v = $&v(vbp)"
echo "vbpc_v = $&v(vbpc)"
echo "vbnc_v = $&v(vbnc)"
echo "vbn_v = $&v(vbn)"
echo "vcmi_v = $&v(vcmi)"
echo "vcmo_v = $&v(vcmo)"
echo "fold_v = $&v(xgm.fold_p)"
echo "tail_v = $&v(xgm.tail)"
let ihold = (i(vholdp) + i(vholdn))*1e6
echo "hold_current_ua = $&ihold"

* Headroom of every transconductor device. The devices are read by kind,
* because those of an extracted layout are numbered; the post step takes
* the smallest margin and leaves out devices with drain and source on one
* net (dummies and MOS capacitors).
show m : vds vdsat

* output resistance, differential current at 0.1 Hz
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 0.1 0.1
let rout = real(v(outp) - v(outn))
let tau = rout*20e-12*1e3
let rout_mohm = rout*1e-6
echo "rout_mohm = $&rout_mohm"
echo "tau_ms = $&tau"

* capacitance of outp to AC ground, 1 MHz
alter @iprobe[acmag] = 0
alter @inode[acmag] = 1
ac lin 1 1meg 1meg
let cout_ff = imag(1/v(outp))/(2*pi*1e6)*1e15
echo "cout_ff = $&cout_ff"

* Gm with the outputs shorted to vcmo, 85 kHz
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @inode[acmag] = 0
alter @lholdp[inductance] = 1e-9
alter @lholdn[inductance] = 1e-9
ac lin 1 85k 85k
let gm = real(i(vholdp)/(v(inp) - v(inn)))*1e6
echo "gm_us = $&gm"

* lag of the differential output current behind the source, input pole included
let iout = (i(vholdp) - i(vholdn))/2
let phase_deg = -180/pi*ph(iout/(v(tpp) - v(tnn)))
echo "phase_deg = $&phase_deg"
.endc

.end
