* MENTA gain-boost loop step response
* ---------------------------------------------------------------------------
* boost.sp      stability of the transconductor's gain-boost loops
* ---------------------------------------------------------------------------
* A 1 mV differential input step, read on the NMOS boost outputs and the
* folding nodes, then a 10 mV differential step on the held outputs, read on
* the PMOS boost outputs.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice
.include ../ip/menta_cmfb.spice

.options reltol=1e-5 vntol=1e-8

* ---------------------------------------------------------------------------
* Supplies and clocks
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}
vgen   gen   0  {vdd}
vgrst  grst  0  {vdd}
vgph1  gph1  0  0
vgph2  gph2  0  {vdd}
.include static_controls.spice

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xbias  vdd  0  en  vbp  vbpc  vbnc  vbn  vcmi  vcmo                   menta_bias
xgm    vdd  0  inp  inn  outp  outn  vbp  vbpc  vbnc  vbn  vcmfb      menta_gm
xcmfb  vdd  0  vcmo  vcmo  vcmo  vbn  phi1  phi2  rst  vcmfb          menta_cmfb

* thermopile, 5 kohm split over both pins, stepped by 1 mV at 100 ns
vinp   tpp   vcmi  pwl(0 0 100n 0 101n  0.5m)
vinn   tnn   vcmi  pwl(0 0 100n 0 101n -0.5m)
rtp    tpp   inp   2.5k
rtn    tnn   inn   2.5k

* The outputs are held at vcmo by sources, not by the 1 TH holds of gm_op:
* behind an open hold the step current would ramp them at volts per
* microsecond. A short on the outputs also gives the boost loops their
* highest gain, and the integrator is nearly a short at their frequencies.
* An input step leaves the current of the PMOS branches fixed, so the PMOS
* loops are stepped through the held outputs, once the NMOS loops have
* settled.
vholdp  outp  vcmo  pwl(0 0 1.2u 0 1.201u  5m)
vholdn  outn  vcmo  pwl(0 0 1.2u 0 1.201u -5m)

.control
set num_threads=1
save v(xgm.ngate_p) v(xgm.ngate_n) v(xgm.fold_p) v(xgm.fold_n)
save v(xgm.pgate_p) v(xgm.pgate_n)
tran 0.05n 2.3u 0 0.05n

* ---------------------------------------------------------------------------
* Boost outputs, worst of the four loops
* ---------------------------------------------------------------------------
* NMOS outputs after the input step at 100 ns, PMOS outputs after the
* output step at 1.2 us, each read for 1 us.
let settle_ns     = -1e9
let nmos_pct      = -1e9
let pmos_pct      = -1e9
let index = 0
foreach output ngate_p ngate_n pgate_p pgate_n
  let pmos  = index ge 2
  let index = index + 1
  let step  = 100n + pmos*1.1u
  let last  = step + 1u
  let quiet = step + 800n
  let start = step - 1n
  let before   = -1e9
  let final    = -1e9
  let excess   = -1e9
  let inside   = 1e9
  let crossing = -1e9
  meas tran before find v(xgm.$output) at=$&start
  meas tran final avg v(xgm.$output) from=$&quiet to=$&last
  if before lt -1e8
    echo "error: boost output $output not read before the step"
    quit 1
  end
  if final lt -1e8
    echo "error: boost output $output not read after the step"
    quit 1
  end

  * overshoot beyond the final value, in percent of the change
  let change = final - before
  let away = (v(xgm.$output) - final)*change/abs(change)*100/abs(change)
  meas tran excess max away from=$&step to=$&last
  if excess lt -1e8
    echo "error: overshoot of boost output $output not measured"
    quit 1
  end
  if pmos
    if excess gt pmos_pct
      let pmos_pct = excess
    end
  else
    if excess gt nmos_pct
      let nmos_pct = excess
    end
  end

  * The last entry into the 1 percent band is the settling time. A band
  * still left in the last 200 ns counts as the whole run, unsettled.
  let band = abs(v(xgm.$output) - final) - 0.01*abs(change)
  meas tran inside max band from=$&quiet to=$&last
  meas tran crossing when band=0 cross=last from=$&step to=$&last
  if inside gt 0
    let settle = 1000
  else
    if crossing lt -1e8
      echo "error: settling of boost output $output not measured"
      quit 1
    end
    let settle = (crossing - step)*1e9
  end
  if settle gt settle_ns
    let settle_ns = settle
  end
end

* ---------------------------------------------------------------------------
* Folding nodes, worst side
* ---------------------------------------------------------------------------
let fold_peak_uv = -1e9
foreach side p n
  let fold_base = -1e9
  let fold_high = -1e9
  let fold_low  = 1e9

  * folding node excursion
  meas tran fold_base find v(xgm.fold_$side) at=99n
  meas tran fold_high max v(xgm.fold_$side) from=100n to=1.1u
  meas tran fold_low min v(xgm.fold_$side) from=100n to=1.1u
  if fold_base lt -1e8
    echo "error: folding node $side not read"
    quit 1
  end
  let fold_peak = (fold_high - fold_base)*1e6
  if (fold_base - fold_low)*1e6 gt fold_peak
    let fold_peak = (fold_base - fold_low)*1e6
  end
  if fold_peak gt fold_peak_uv
    let fold_peak_uv = fold_peak
  end
end

* ---------------------------------------------------------------------------
* Equivalent phase margin
* ---------------------------------------------------------------------------
* Overshoot of a two-pole loop gives zeta and then the phase margin. A step
* without overshoot is reported as zeta = 1, 76.3 degrees, the bound it
* proves. boost_pm_deg is the lower of the NMOS and PMOS margins.
let worst = vector(2)
let worst[0] = nmos_pct
let worst[1] = pmos_pct
let index = 0
foreach loop nmos pmos
  let pct   = worst[index]
  let index = index + 1
  if pct gt 0
    let peak = ln(pct/100)
    let zeta = -peak/sqrt(pi^2 + peak^2)
  else
    let zeta = 1
  end
  let pm_$loop = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
end
let overshoot_pct = nmos_pct
let pm_all        = pm_nmos
if pmos_pct gt nmos_pct
  let overshoot_pct = pmos_pct
  let pm_all        = pm_pmos
end

echo "boost_overshoot_pct = $&overshoot_pct"
echo "boost_settle_ns = $&settle_ns"
echo "boost_pm_deg = $&pm_all"
echo "nboost_pm_deg = $&pm_nmos"
echo "pboost_pm_deg = $&pm_pmos"
echo "fold_peak_uv = $&fold_peak_uv"
.endc

.end
