* MENTA bias start-up
* ---------------------------------------------------------------------------
* startup.sp      beta-multiplier start-up, supply ramp and late enable
* ---------------------------------------------------------------------------
* The voltage across the core resistor stands for the core current. Two
* copies of the bias and its transconductor load run side by side. In the
* first, en follows the supply, which ramps to vdd in 50 us. In the second,
* en is held low by a kit inverter through the same ramp and rises at
* 100 us, as it does from a logic pin.
*
* An enable that rises with the supply lets the ramp alone start the core,
* so the first case cannot show a missing start-up circuit at most corners.
* The second case starts from a settled off state, and only the start-up
* injector can leave it.
*
* Each case is settled once it stays within 5% of its own operating point,
* timed from the end of the ramp or from the en edge. The operating point is
* accepted only between 50 and 200 mV, which brackets the 100 mV design value
* (5 uA in about 20 kohm) over the corners, so a core held off gives no
* figure. A core that is still outside the band at the end reads the whole
* run after its reference edge. settle_us is the worse of the two cases.

.include ../ip/menta_bias.spice
.include ../ip/menta_gm.spice

* ---------------------------------------------------------------------------
* Enable tied to the ramp
* ---------------------------------------------------------------------------
vsup_ramp   vdd_ramp  0  dc {vdd}  pwl(0 0 50u {vdd})
ren_ramp    vdd_ramp  en_ramp  1k

xbias_ramp  vdd_ramp  0  en_ramp  vbp_ramp  vbpc_ramp  vbnc_ramp  vbn_ramp  vcmi_ramp  vcmo_ramp  menta_bias
xgm_ramp    vdd_ramp  0  inp_ramp  inn_ramp  outp_ramp  outn_ramp  vbp_ramp  vbpc_ramp  vbnc_ramp  vbn_ramp  vbn_ramp  menta_gm
rtp_ramp    vcmi_ramp  inp_ramp   2.5k
rtn_ramp    vcmi_ramp  inn_ramp   2.5k
rholdp_ramp outp_ramp  vcmo_ramp  100k
rholdn_ramp outn_ramp  vcmo_ramp  100k

* ---------------------------------------------------------------------------
* Enable raised after the ramp
* ---------------------------------------------------------------------------
* The inverter input follows the supply as a logic high, then falls at
* 100 us. Its DC value is low, so the operating point has the core enabled.
vsup_late   vdd_late  0  dc {vdd}  pwl(0 0 50u {vdd})
vdrive_late drive_late  0  dc 0  pwl(0 0 50u {vdd} 100u {vdd} 100.001u 0)
xdrive_late drive_late  0  0  vdd_late  vdd_late  en_late  sky130_fd_sc_hd__inv_1

xbias_late  vdd_late  0  en_late  vbp_late  vbpc_late  vbnc_late  vbn_late  vcmi_late  vcmo_late  menta_bias
xgm_late    vdd_late  0  inp_late  inn_late  outp_late  outn_late  vbp_late  vbpc_late  vbnc_late  vbn_late  vbn_late  menta_gm
rtp_late    vcmi_late  inp_late   2.5k
rtn_late    vcmi_late  inn_late   2.5k
rholdp_late outp_late  vcmo_late  100k
rholdn_late outn_late  vcmo_late  100k

.save v(xbias_ramp.core_res) v(xbias_late.core_res) v(en_late) v(vdd_ramp)

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Settled core voltage of each case
* ---------------------------------------------------------------------------
op
let core_ramp_op = v(xbias_ramp.core_res)
let core_late_op = v(xbias_late.core_res)
let core_ramp_op_mv = core_ramp_op*1e3
let core_late_op_mv = core_late_op*1e3
echo "core_op_mv = $&core_ramp_op_mv"
echo "core_late_op_mv = $&core_late_op_mv"
let en_mid_level = v(vdd_ramp)/2
set en_mid = $&en_mid_level

let ramp_valid = (core_ramp_op gt 0.05) and (core_ramp_op lt 0.2)
let late_valid = (core_late_op gt 0.05) and (core_late_op lt 0.2)
if ramp_valid = 0
  echo "core current outside its band at the operating point of the ramp case, no settling time"
end
if late_valid = 0
  echo "core current outside its band at the operating point of the late case, no settling time"
end

* ---------------------------------------------------------------------------
* Transient from all nodes at zero
* ---------------------------------------------------------------------------
if ramp_valid and late_valid
  tran 10n 200u 0 50n uic
  let ramp_ref = op1.core_ramp_op
  let late_ref = op1.core_late_op

  * A failed meas keeps no value, so the edge starts out negative.
  let en_edge = -1
  meas tran en_edge when v(en_late)=$en_mid rise=1
  if en_edge lt 50e-6
    echo "no en edge after the ramp, no settling time"
  else
    let ramp_outside = abs(v(xbias_ramp.core_res) - ramp_ref) gt 0.05*ramp_ref
    let ramp_settle = vecmax(time*ramp_outside) - 50e-6
    if ramp_settle lt 0
      let ramp_settle = 0
    end

    let late_outside = (abs(v(xbias_late.core_res) - late_ref) gt 0.05*late_ref) and (time ge en_edge)
    let late_settle = vecmax(time*late_outside) - en_edge
    if late_settle lt 0
      let late_settle = 0
    end

    let en_edge_us = en_edge*1e6
    let settle_ramp_us = ramp_settle*1e6
    let settle_late_us = late_settle*1e6
    let settle_us = settle_ramp_us
    if settle_late_us gt settle_ramp_us
      let settle_us = settle_late_us
    end
    echo "en_edge_us = $&en_edge_us"
    echo "settle_ramp_us = $&settle_ramp_us"
    echo "settle_late_us = $&settle_late_us"
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
