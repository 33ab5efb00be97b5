* menta_refsel delay from reference pin to chopper gate
* ---------------------------------------------------------------------------
* refsel.sp      reference select delay into the chopper gates
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------
.param period = 11.765u
.param half   = {period/2}
.param t_lo   = {period*135/360}
.param t_hi   = {period*202.5/360}
.param t_bit  = {period*258.75/360 + 3n}
.param edge   = 1n

* ---------------------------------------------------------------------------
* Supplies and bench sources
* ---------------------------------------------------------------------------
vsupply   vdd      0  {vdd}
vcommon   vcmo     0  {vdd/2}
vrst      rst      0  0
vlo_src   lo_src   0  pulse(0 {vdd} {t_lo}  {edge} {edge} {half - edge} {period})
vhi_src   hi_src   0  pulse(0 {vdd} {t_hi}  {edge} {edge} {half - edge} {period})
vbit_src  bit_src  0  pulse(0 {vdd} {t_bit} {edge} {edge} {period - edge} {2*period})

* Kit clock buffers give the references and the bit real edges.
xbuf_lo   lo_src   0 0 vdd vdd ref_lo  sky130_fd_sc_hd__clkbuf_4
xbuf_hi   hi_src   0 0 vdd vdd ref_hi  sky130_fd_sc_hd__clkbuf_4
xbuf_bit  bit_src  0 0 vdd vdd q       sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------
xdut      vdd 0 ref_lo ref_hi q 0 bit ck ckb  menta_refsel
xchopper  vdd 0 gmp gmn intp intn ck ckb rst vcmo  menta_chopper
xcint     intp intn  menta_cint
rgm_p     gmp  vcmo  500meg
rgm_n     gmn  vcmo  500meg

* Route from the select cells to the chopper, beyond the wire the blocks carry
croute_ck   ck   0  10f
croute_ckb  ckb  0  10f

.control
set num_threads = 1
op
let mid = v(vdd)/2
set mid = $&mid
tran 0.2n 29u

* ref_hi selected: falls near 12.5 us, rises near 18.4 us
meas tran hi_fall     when v(ref_hi)=$mid fall=1 from=12u to=13u
meas tran hi_fall_ck  when v(ck)=$mid     fall=1 from=12u to=13u
meas tran hi_fall_ckb when v(ckb)=$mid    rise=1 from=12u to=13u
meas tran hi_rise     when v(ref_hi)=$mid rise=1 from=18u to=19u
meas tran hi_rise_ck  when v(ck)=$mid     rise=1 from=18u to=19u
meas tran hi_rise_ckb when v(ckb)=$mid    fall=1 from=18u to=19u

* ref_lo selected: falls near 22.1 us, rises near 27.9 us
meas tran lo_fall     when v(ref_lo)=$mid fall=1 from=21.6u to=22.6u
meas tran lo_fall_ck  when v(ck)=$mid     fall=1 from=21.6u to=22.6u
meas tran lo_fall_ckb when v(ckb)=$mid    rise=1 from=21.6u to=22.6u
meas tran lo_rise     when v(ref_lo)=$mid rise=1 from=27.5u to=28.5u
meas tran lo_rise_ck  when v(ck)=$mid     rise=1 from=27.5u to=28.5u
meas tran lo_rise_ckb when v(ckb)=$mid    fall=1 from=27.5u to=28.5u

* bit moves at 8.46 us and 20.22 us, while both references are high
meas tran ck_low_1 min v(ck) from=8.4u to=8.6u
meas tran ck_low_2 min v(ck) from=20.1u to=20.4u

let delay_hi = max(max(hi_fall_ck - hi_fall, hi_fall_ckb - hi_fall), max(hi_rise_ck - hi_rise, hi_rise_ckb - hi_rise))
let delay_lo = max(max(lo_fall_ck - lo_fall, lo_fall_ckb - lo_fall), max(lo_rise_ck - lo_rise, lo_rise_ckb - lo_rise))
let skew_hi  = max(abs(hi_fall_ck - hi_fall_ckb), abs(hi_rise_ck - hi_rise_ckb))
let skew_lo  = max(abs(lo_fall_ck - lo_fall_ckb), abs(lo_rise_ck - lo_rise_ckb))
let delay_lo_ns   = delay_lo*1e9
let delay_hi_ns   = delay_hi*1e9
let delay_mean_ns = (delay_lo + delay_hi)/2*1e9
let skew_ns       = max(skew_lo, skew_hi)*1e9
let glitch_mv     = (v(vdd)[0] - min(ck_low_1, ck_low_2))*1e3
echo "delay_lo_ns = $&delay_lo_ns"
echo "delay_hi_ns = $&delay_hi_ns"
echo "delay_mean_ns = $&delay_mean_ns"
echo "skew_ns = $&skew_ns"
echo "glitch_mv = $&glitch_mv"
.endc

.end
