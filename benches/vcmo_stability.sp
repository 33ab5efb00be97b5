* MENTA vcmo buffer stability
* ---------------------------------------------------------------------------
* vcmo_stability.sp      loop gain of the vcmo buffer in the readout
* ---------------------------------------------------------------------------
* The buffer sits in the whole readout, held in reset with the CMFB in its
* precharge phase, which is the largest load on vcmo: both chopper reset
* switches into the integrator plates, the four precharge switches into the
* refresh capacitors, and the wire.
*
* The follower's feedback from vcmo to the gate of xbuffer_in_fb lies inside
* menta_bias, so it cannot be opened from the deck. An AC current is injected
* instead into the reference input, half_vdd, which leaves the DC point
* closed. The follower gives H = vcmo / half_vdd = T / (1 + T), so the loop
* gain is T = H / (1 - H). This holds while the pair answers to its
* differential input alone.

.include ../ip/menta_readout.spice
.include ../build/etf/menta_etf.spice

* ---------------------------------------------------------------------------
* Supply and held controls
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vgen   gen   0  {vdd}
vgrst  grst  0  {vdd}
vgph1  gph1  0  {vdd}
vgph2  gph2  0  0
.include static_controls.spice

vgdrv  gdrv  0  0
vglo   glo   0  0
vghi   ghi   0  0
vgstb  gstb  0  0
xbdrv  gdrv  0  0  vclk  vclk  drive   sky130_fd_sc_hd__clkbuf_2
xblo   glo   0  0  vclk  vclk  ref_lo  sky130_fd_sc_hd__clkbuf_2
xbhi   ghi   0  0  vclk  vclk  ref_hi  sky130_fd_sc_hd__clkbuf_2
xbstb  gstb  0  0  vclk  vclk  strobe  sky130_fd_sc_hd__clkbuf_2
vgchop gchop 0  0
xbchop gchop 0  0  vclk  vclk  chop    sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------------------
* Readout and sensor
* ---------------------------------------------------------------------------
xdut  vdd 0 en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit menta_readout
xetf  heat 0 tp tn emf menta_etf tetf={tetf}
cbit  bit 0 5f

* loop probe
iinject  0  xdut.xbias.half_vdd  dc 0  ac 1u

.control
set num_threads=1
save v(xdut.vcmo) v(xdut.xbias.half_vdd)
ac dec 50 1 1g

* ---------------------------------------------------------------------------
* Loop gain
* ---------------------------------------------------------------------------
let closed = v(xdut.vcmo)/v(xdut.xbias.half_vdd)
let loop   = closed/(1 - closed)
let gain_db   = db(loop)
let phase_deg = ph(loop)*180/pi
let dc_gain_db  = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"

* The phase is read wrapped at the crossing. Near DC, H is so close to one
* that T can come out with either sign, and an unwrapped phase would start
* from there. A failed meas keeps no value, so both start out negative.
let ugf = -1
let phase_at_ugf = -1e9
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
if ugf le 0
  echo "loop gain never falls through 0 dB, no phase margin"
else
  if dc_gain_db lt 20
    echo "loop gain under 20 dB at 1 Hz, no phase margin"
  else
    let ugf_mhz = ugf*1e-6
    let pm_deg  = 180 + phase_at_ugf
    * A phase past -180 degrees wraps to a positive one, which is a
    * negative margin, not one above 180.
    if pm_deg gt 180
      let pm_deg = pm_deg - 360
    end
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc

.end
