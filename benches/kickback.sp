* menta_comparator kickback, decision time and offset
* ---------------------------------------------------------------------------
* kickback.sp      comparator kickback into the integrator plates
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* vin is the differential input, qinit the latch state before the strobe.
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
xbuffer    strobe_src 0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_4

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
let q_hi   = 0.9*supply
let q_lo   = 0.1*supply
set mid    = $&mid
set q_hi   = $&q_hi
set q_lo   = $&q_lo
set supply = $&supply

* Every run starts from the precharged operating point, with the strobe
* edge 20 ns in. A 10 ps step limit is needed, because at ff_hot the
* decision takes 0.2 ns and 100 ps steps decided 0.1 mV the wrong way.

* ---------------------------------------------------------------------------
* Offset by bisection between -50 mV and +50 mV, from either held bit
* ---------------------------------------------------------------------------
set search_range    = 50m
set search_halvings = 14
set search_stop     = 50n
set search_read     = 45n
set search_step     = 10p
.include threshold_search.spice
let offset     = ($thresholds[1] + $thresholds[2])/2
let hysteresis = abs($thresholds[1] - $thresholds[2])
set offset     = $&offset
set hysteresis = $&hysteresis
if abs($offset) gt 49m
  echo "offset outside the bisection range: $offset"
  quit 1
end

* ---------------------------------------------------------------------------
* Decision time at 0.1 mV beyond the offset, latch flipping both ways
* ---------------------------------------------------------------------------
let vin_up = $offset + 0.1m
let vin_dn = $offset - 0.1m
let vin_one = $offset + 2m
let vin_zero = $offset - 2m
set vin_up = $&vin_up
set vin_dn = $&vin_dn
set vin_one = $&vin_one
set vin_zero = $&vin_zero
alterparam vin = $vin_up
alterparam qinit = 0
reset
tran 0.1n 80n 0 10p
meas tran clk_up  when v(clk)=$mid rise=1
meas tran q_up    when v(q)=$q_hi rise=last
meas tran end_up  find v(q) at=79n
let decision_up = q_up - clk_up
set decision_up = $&decision_up
set end_up      = $&end_up

alterparam vin = $vin_dn
alterparam qinit = $supply
reset
tran 0.1n 80n 0 10p
meas tran clk_dn  when v(clk)=$mid rise=1
meas tran q_dn    when v(q)=$q_lo fall=last
meas tran end_dn  find v(q) at=79n
let decision_dn = q_dn - clk_dn
set decision_dn = $&decision_dn
set end_dn      = $&end_dn

* ---------------------------------------------------------------------------
* Kickback at 2 mV either side of the offset
* ---------------------------------------------------------------------------
* Charge is taken from just before the strobe edge to 100 ns after it, by
* when the latch is static for the rest of the high phase, as
* (q_p - q_n)/2, the charge that would pass through the floating capacitor.
* It comes from integ() on the saved points, because meas integ read
* 0.1 fC of false difference from the 1 ns current spikes.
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
* Every run must have decided the way it was driven, or its figure means
* nothing.
let decided = ($end_up gt $mid) and ($end_dn lt $mid) and ($q_one gt $mid) and ($q_zero lt $mid)
if decided = 0
  echo "a run did not decide as driven: q $end_up $end_dn $q_one $q_zero"
  quit 1
end
let kickback_fc = abs($charge_one - $charge_zero)*1e15
let decision_ns = max($decision_up, $decision_dn)*1e9
let offset_mv   = $offset*1e3
echo "kickback_fc = $&kickback_fc"
echo "decision_ns = $&decision_ns"
let hysteresis_mv = $hysteresis*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
