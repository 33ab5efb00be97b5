* menta_comparator decision held through the reset
* ---------------------------------------------------------------------------
* comparator_hold.sp      latch state across the falling strobe edge
* ---------------------------------------------------------------------------
* The integrator keeps integrating while strobe is high, so by the falling
* edge its voltage can lie 20 to 40 mV on the other side of the decision.
* Each case decides on a small input, ramps the input through zero to the
* far side while strobe is high, and reads q before and after the falling
* edge. flips counts the cases whose q changed at the reset.

.param vstart = 3m
.param vend   = -25m
.param t_edge = 20n
.param t_high = {11.765u*45/360}

* ---------------------------------------------------------------------------
* Supplies, input and strobe
* ---------------------------------------------------------------------------
vsupply    vdd      0        {vdd}
vcommon    vcmo     0        {vdd/2}
vdiff      vd       0        pwl(0 {vstart} {t_edge} {vstart} {t_edge + t_high} {vend} {t_edge + 2*t_high} {2*vend - vstart})
ep         src_p    vcmo     vd  0  0.5
en         src_n    vcmo     vd  0  -0.5
rplate_p   src_p    inp      100
rplate_n   src_n    inn      100
cplate_p   inp      0        1p
cplate_n   inn      0        1p

vstrobe    strobe_src 0  pulse(0 {vdd} {t_edge} 1n 1n {t_high} 20u)
xbuffer    strobe_src 0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------------------
* Device under test and its next stage
* ---------------------------------------------------------------------------
xdut       vdd 0 inp inn clk q qb  menta_comparator
xnext      vdd 0 0 0 q 0 bit ck ckb  menta_refsel

.options method=gear
.control
set num_threads = 1
* decision inputs and ramp ends in mV, each case also run with both signs
let starts = vector(8)
let ends   = vector(8)
let starts[0] = 1
let ends[0]   = -20
let starts[1] = 2
let ends[1]   = -30
let starts[2] = 3
let ends[2]   = -40
let starts[3] = 5
let ends[3]   = -25
let starts[4] = 10
let ends[4]   = -30
let starts[5] = 0.5
let ends[5]   = -25
let starts[6] = 3
let ends[6]   = -20
let starts[7] = 20
let ends[7]   = -40
let flips = 0
let cases = 0
let stop  = 20n + 11.765u*45/360 + 400n
let before = 20n + 11.765u*45/360 - 20n
let after  = 20n + 11.765u*45/360 + 300n
foreach sign 1 -1
  let i = 0
  while i < length(starts)
    let a = starts[i]*$sign*1e-3
    let b = ends[i]*$sign*1e-3
    alterparam vstart = $&a
    alterparam vend   = $&b
    reset
    tran 0.1n $&stop 0 0.2n
    meas tran q_before find v(q) at=$&before
    meas tran q_after  find v(q) at=$&after
    let changed = abs(q_before - q_after) gt v(vdd)[0]/2
    let flips = flips + changed
    let cases = cases + 1
    echo "case $&a $&b q_before $&q_before q_after $&q_after"
    let i = i + 1
  end
end
print flips cases
.endc
.end
