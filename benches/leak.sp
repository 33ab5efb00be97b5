* MENTA integrator leak bench
* ---------------------------------------------------------------------------
* leak.sp      decay of a differential integrator step
* ---------------------------------------------------------------------------
* The thermopile is a bare 5 kohm resistor, so the integrator sees no signal.
* A 100 mV differential step is injected after reset; the bit then holds
* ref_hi and the chopper, refresh and comparator keep running.

.include ../ip/menta_readout.spice
.include clocks.spice
vgchop gchop 0 0

xdut   vdd 0 en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit menta_readout
rtp    tp tn 5k
rheat  heat 0 1.6k
cbit   bit 0 5f

* step injection, 2 pC into the plates
iinj   xdut.intn xdut.intp pulse(0 2u 25u 10n 10n 1u 1)

.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.save v(xdut.intp) v(xdut.intn) v(strobe)

.control
let tper  = 1/85e3
let t1    = (4 + 258.75/360)*tper - 10e-9
let t2    = (30 + 258.75/360)*tper - 10e-9
let tstop = t2 + 20e-9
tran 10n $&tstop 0 40n

let vdiff = v(xdut.intp) - v(xdut.intn)
meas tran v1 find vdiff at=$&t1
meas tran v2 find vdiff at=$&t2
let tau_ms = (t2 - t1)/ln(v1/v2)*1e3
let step_mv = v1*1e3
print step_mv tau_ms
.endc
.end
