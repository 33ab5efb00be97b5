* MENTA heater drive and ETF EMF for the loop model
* ---------------------------------------------------------------------------
* model_etf.sp      EMF of the bench ETF driven by menta_driver
* ---------------------------------------------------------------------------
* The heater driver runs from the loop bench's package supply and drive
* clock, and the ETF is generated at tetf. The EMF settles within the 16
* warm-up periods of the loop bench. chop then rises at the falling strobe
* edge of period 20 and falls at that of period 32, which gives the EMF
* after a toggle in both directions.

.include ../ip/menta_driver.spice
.include ../build/etf/menta_etf.spice

.param tper  = {1/85k}
.param tedge = 1n
.param tchop = {(20 + 303.75/360)*tper}
.param held  = {12*tper}

* ---------------------------------------------------------------------------
* Drive and supply
* ---------------------------------------------------------------------------
vclk   vclk  0  {vdd}
vgdrv  gdrv  0  pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
xbdrv  gdrv  0  0 vclk vclk drive  sky130_fd_sc_hd__clkbuf_2
vgchop gchop 0  pulse(0 {vdd} {tchop} {tedge} {tedge} {held - tedge} {1})
xbchop gchop 0  0 vclk vclk chop  sky130_fd_sc_hd__clkbuf_2
ven    en    0  {vdd}
vext   vext  0  {vdd}
rsup   vext  vsup  2
lsup   vsup  vdd   1n

* ---------------------------------------------------------------------------
* Driver and ETF
* ---------------------------------------------------------------------------
xdrv   vdd  0  en  chop  drive  heat  menta_driver
xetf   heat 0  tp  tn  emf  menta_etf tetf={tetf}
rtn    tn   0  1
rtp    tp   tn 1g

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-8
.save v(drive) v(emf) v(vdd) v(heat) v(chop)

.control
set num_threads=1
let tper  = 1/85e3
let tstop = 45*tper
tran 5n $&tstop 0 20n

let tfrom = 16*tper
let tto   = 20*tper
let pheat = v(heat)*v(heat)/1600
meas tran pheat_avg avg pheat from=$&tfrom to=$&tto
let heater_mw = pheat_avg*1e3
echo "heater_mw = $&heater_mw"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata etf.dat v(drive) v(emf) v(vdd) v(chop)
.endc

.end
