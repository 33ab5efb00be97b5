* menta_comparator input offset
* ---------------------------------------------------------------------------
* comparator_offset.sp      comparator offset by bisection, one sample
* ---------------------------------------------------------------------------

.param vin   = 0
.param qinit = 0

* ---------------------------------------------------------------------------
* Supplies and the integrator as input source
* ---------------------------------------------------------------------------
vsupply    vdd      0        {vdd}
vcommon    vcmo     0        {vdd/2}
vdiff_p    src_p    vcmo     {vin/2}
vdiff_n    src_n    vcmo     {-vin/2}
rsource_p  src_p    inp      100k
rsource_n  src_n    inn      100k
xcint      inp      inn      menta_cint

* ---------------------------------------------------------------------------
* Strobe through a kit clock buffer
* ---------------------------------------------------------------------------
vstrobe    strobe_src 0  pulse(0 {vdd} 20n 1n 1n 1.47u 20u)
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
set mid    = $&mid
set supply = $&supply

* ---------------------------------------------------------------------------
* Threshold by bisection from either held bit
* ---------------------------------------------------------------------------
* Eight halvings of +-12.5 mV leave 98 uV. The offset is the mean of the two
* thresholds, which removes the latch's memory of the old bit.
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

let offset_mv = $offset*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
