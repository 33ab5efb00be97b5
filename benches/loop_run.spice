* ---------------------------------------------------------------------------
* loop_run.spice      loop transient, power and record
* ---------------------------------------------------------------------------
* 16 warm-up and 128 measured periods; the record ends after the falling
* edge of the last measured strobe. The ETF's mean temperature settles to
* 1 uV of EMF within the warm-up.

.options method=gear trtol=14 reltol=2e-3 abstol=1e-12 vntol=1e-7 chgtol=1e-16

* Step limit at the decision
* A comparator input within a few microvolts of its threshold regenerates
* slowly, and once the steps grow past a few regeneration time constants,
* gear integration damps the regeneration and holds the StrongARM between
* its states for the whole strobe (doc/notes/83). The corners of this
* unconnected source hold the step to 0.2 ns for 2 ns after the strobe's
* rising edge, and let it grow over the next 6 ns.
.param tdecide = {tper*258.75/360}
vdecide  decide  0  pwl(0 0 {tdecide} 0 {tdecide + 0.2n} 1 {tdecide + 0.4n} 0 {tdecide + 0.6n} 1
+ {tdecide + 0.8n} 0 {tdecide + 1n} 1 {tdecide + 1.2n} 0
+ {tdecide + 1.4n} 1 {tdecide + 1.6n} 0 {tdecide + 1.8n} 1
+ {tdecide + 2n} 0 {tdecide + 2.5n} 1 {tdecide + 3n} 0
+ {tdecide + 4n} 1 {tdecide + 5n} 0 {tdecide + 6n} 1
+ {tdecide + 8n} 0 {tper} 0) r=0
.save v(drive) v(strobe) v(bit) v(xdut.intp) v(xdut.intn) v(emf) v(xdut.vcmo)
+ v(vdd) v(vext) v(heat) i(vext)

.control
set num_threads=1
let tper  = 1/85e3
let tstop = (144 + 258.75/360 + 0.25)*tper
tran 10n $&tstop 0 40n
rusage time

* supply power less the heater's, over the 128 measured periods
let tfrom = 16*tper
let tto   = 144*tper
let psup  = -v(vext)*i(vext)
let pheat = v(heat)*v(heat)/1600
meas tran psup_avg  avg psup  from=$&tfrom to=$&tto
meas tran pheat_avg avg pheat from=$&tfrom to=$&tto
let power_mw  = (psup_avg - pheat_avg)*1e3
let heater_mw = pheat_avg*1e3
print power_mw heater_mw

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat v(drive) v(strobe) v(bit) v(xdut.intp) v(xdut.intn) v(emf) v(xdut.vcmo) v(vdd)
.endc
