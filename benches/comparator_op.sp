* MENTA comparator operating point
* ---------------------------------------------------------------------------
* comparator_op.sp      preamplifier headroom at two input levels
* ---------------------------------------------------------------------------
* Only the preamplifier is biased between strobes. The StrongARM and the SR
* latch are clocked: with the strobe low the StrongARM tail is off and its
* nodes are precharged to vdd, so they have no static headroom and are left
* out by the post step. After reset the integrator common mode sits 60 to
* 80 mV below vcmo for a few periods, so the inputs are read at vcmo and
* 80 mV below it.

.include ../ip/menta_bias.spice
.include ../ip/menta_cint.spice
.include ../ip/menta_comparator.spice
.include ../ip/menta_refsel.spice

* ---------------------------------------------------------------------------
* Supplies, enable and strobe
* ---------------------------------------------------------------------------
vsup     vdd      0  {vdd}
vclk     vclk     0  {vdd}
vgen     gen      0  {vdd}
vgstb    gstb     0  0
xben     gen      0  0  vclk  vclk  en      sky130_fd_sc_hd__clkbuf_2
xbstb    gstb     0  0  vclk  vclk  strobe  sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------------------
* Bias and the integrator plates at its common mode
* ---------------------------------------------------------------------------
xbias    vdd  0  en  vbp  vbpc  vbnc  vbn  vcmi  vcmo  menta_bias
vshift   plates   vcmo     0
rplate_p plates   inp      100k
rplate_n plates   inn      100k
xcint    inp  inn  menta_cint

* ---------------------------------------------------------------------------
* Device under test and its next stage
* ---------------------------------------------------------------------------
xcmp     vdd  0  inp  inn  strobe  bit  bitb  menta_comparator
xsel     vdd  0  0  0  bit  0  sel  ck  ckb  menta_refsel

.control
set num_threads=1

* inputs at vcmo
op
echo "vcmo_v = $&v(vcmo)"
let tail_v = v(xcmp.pre_tail)
echo "pre_tail_v = $&tail_v"
show m : vds vdsat

* inputs 80 mV below vcmo
alter vshift dc = -0.08
op
let tail_low_v = v(xcmp.pre_tail)
echo "pre_tail_low_v = $&tail_low_v"
show m : vds vdsat
.endc

.end
