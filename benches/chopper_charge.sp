* menta_chopper differential charge into the plates per period
* ---------------------------------------------------------------------------
* chopper_charge.sp      chopper charge injection into the integrator
* ---------------------------------------------------------------------------

.include ../ip/menta_cint.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The plates start at vcmo with no signal current, so every change of the
* plate difference over whole periods is injected charge, read on the
* nominal 20 pF. The common-mode feedback is left out, so the plates'
* common mode floats and only their difference is read.
.param period = 11.765u
.param half   = {period/2}
.param edge   = 1n

* ---------------------------------------------------------------------------
* Supplies and clocks through kit clock buffers
* ---------------------------------------------------------------------------
vsupply   vdd      0  {vdd}
vcommon   vcmo     0  {vdd/2}
vrst_src  rst_src  0  0
vck_src   ck_src   0  pulse(0 {vdd} {period/4} {edge} {edge} {half - edge} {period})
vckb_src  ckb_src  0  pulse({vdd} 0 {period/4} {edge} {edge} {half - edge} {period})
rsrc_ck   ck_src   ck_in   100
xbuf_ck   ck_in    0 0 vdd vdd ck   sky130_fd_sc_hd__clkbuf_2
rsrc_ckb  ckb_src  ckb_in  100
xbuf_ckb  ckb_in   0 0 vdd vdd ckb  sky130_fd_sc_hd__clkbuf_2
rsrc_rst  rst_src  rst_in  100
xbuf_rst  rst_in   0 0 vdd vdd rst  sky130_fd_sc_hd__clkbuf_2
croute_ck   ck   0  10f
croute_ckb  ckb  0  10f

* ---------------------------------------------------------------------------
* Transconductor outputs, device under test and plates
* ---------------------------------------------------------------------------
* Output resistance as in refsel.sp, and 10 fF for the transconductor's own
* output node.
rgm_p     gmp  vcmo  500meg
rgm_n     gmn  vcmo  500meg
cgm_p     gmp  0     10f
cgm_n     gmn  0     10f
xdut      vdd 0 gmp gmn intp intn ck ckb rst vcmo  menta_chopper
xcint     intp intn  menta_cint

* The whole budget is 7.5 uV on the plates, so the tolerances are far below
* the defaults. Tolerances a hundred times looser changed the first drawn
* layout's figure by 5 percent.
* Gear integration, because trapezoidal stopped at a clock edge at ff_hot
* with the schematic clock buffers (doc/notes/79). Both give the same
* figure to four digits where both run.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
.save v(intp) v(intn)

.control
set num_threads = 1
tran 0.5n 37u 0 5n

* ck is low and settled at every whole period, with two periods between
* the readings. The plate difference is found as one vector, because meas
* keeps about 7 digits and two found values near vcmo would be quantised to
* 0.1 uV. A failed meas keeps no value, so both readings start unset.
let vd = v(intp) - v(intn)
let d_start = 1e9
let d_end   = 1e9
meas tran d_start find vd at=11.765u
meas tran d_end   find vd at=35.295u
if (abs(d_start) gt 1) or (abs(d_end) gt 1)
  echo "plate difference not found, no charge"
else
  let charge_fc = abs(d_end - d_start)/2*20e-12*1e15
  echo "charge_fc = $&charge_fc"

  * signed, positive where the plate difference rises
  let inject_fc = (d_end - d_start)/2*20e-12*1e15
  echo "inject_fc = $&inject_fc"
end
.endc

.end
