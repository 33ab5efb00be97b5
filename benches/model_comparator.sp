* menta_comparator offset and kickback for the loop model
* ---------------------------------------------------------------------------
* model_comparator.sp      offset and signed kickback per decision
* ---------------------------------------------------------------------------
* A shorter form of kickback.sp: the offset takes the eight halvings of
* comparator_offset.sp, and the kickback one run for each decision.

.param vin    = 0
.param qinit  = 0
.param t_edge = 20n
.param t_high = {11.765u*45/360}

* ---------------------------------------------------------------------------
* Supplies and the integrator as input source
* ---------------------------------------------------------------------------
vsupply    vdd      0        {vdd}
vcommon    vcmo     0        {vdd/2}
vdiff_p    src_p    vcmo     {vin/2}
vdiff_n    src_n    vcmo     {-vin/2}
rsource_p  src_p    plate_p  100k
rsource_n  src_n    plate_n  100k
xcint      plate_p  plate_n  menta_cint

* Zero-volt probes carry the input currents of the comparator.
vprobe_p   plate_p  inp      0
vprobe_n   plate_n  inn      0

* ---------------------------------------------------------------------------
* Strobe through a kit clock buffer
* ---------------------------------------------------------------------------
vstrobe    strobe_src 0  pulse(0 {vdd} {t_edge} 1n 1n {t_high} 20u)
xbuffer    strobe_src 0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------------------
* Device under test and its next stage
* ---------------------------------------------------------------------------
xdut       vdd 0 inp inn clk q qb  menta_comparator
xnext      vdd 0 0 0 q 0 bit ck ckb  menta_refsel
.ic v(q)={qinit} v(qb)={vdd - qinit}

.control
set num_threads = 1
op
let supply = v(vdd)
let mid    = supply/2
set mid    = $&mid
set supply = $&supply

* ---------------------------------------------------------------------------
* Offset by bisection from either held bit
* ---------------------------------------------------------------------------
set search_range    = 12.5m
set search_halvings = 8
set search_stop     = 32n
set search_read     = 30n
set search_step     = 20p
.include threshold_search.spice
let offset = ($thresholds[1] + $thresholds[2])/2
set offset = $&offset
if abs($offset) gt 12m
  echo "offset outside the bisection range: $offset"
  quit 1
end

* ---------------------------------------------------------------------------
* Kickback at 2 mV either side of the offset
* ---------------------------------------------------------------------------
* As in kickback.sp, the charge is (q_p - q_n)/2 out of the plates from just
* before the strobe edge to 100 ns after it, with 10 ps steps.
let vin_one  = $offset + 2m
let vin_zero = $offset - 2m
set vin_one  = $&vin_one
set vin_zero = $&vin_zero

alterparam vin = $vin_one
alterparam qinit = 0
reset
tran 0.1n 125n 0 10p
let charge = integ(i(vprobe_p) - i(vprobe_n))/2
meas tran start_one find charge at=19n
meas tran end_one   find charge at=120n
meas tran q_one     find v(q) at=120n
let charge_one = end_one - start_one
set charge_one = $&charge_one
set q_one      = $&q_one

alterparam vin = $vin_zero
alterparam qinit = $supply
reset
tran 0.1n 125n 0 10p
let charge = integ(i(vprobe_p) - i(vprobe_n))/2
meas tran start_zero find charge at=19n
meas tran end_zero   find charge at=120n
meas tran q_zero     find v(q) at=120n
let charge_zero = end_zero - start_zero
set charge_zero = $&charge_zero
set q_zero      = $&q_zero

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let decided = ($q_one gt $mid) and ($q_zero lt $mid)
if decided = 0
  echo "a run did not decide as driven: q $q_one $q_zero"
  quit 1
end
let offset_mv    = $offset*1e3
let kick_one_fc  = $charge_one*1e15
let kick_zero_fc = $charge_zero*1e15
echo "offset_mv = $&offset_mv"
echo "kick_one_fc = $&kick_one_fc"
echo "kick_zero_fc = $&kick_zero_fc"
.endc

.end
