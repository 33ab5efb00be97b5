* MENTA known-answer loop bench
* ---------------------------------------------------------------------------
* known_answer.sp      whole readout on a 75 degree sinusoid
* ---------------------------------------------------------------------------

.include ../ip/menta_readout.spice
.include clocks.spice
vgchop gchop 0 0

* readout and sensor
xdut  vdd 0 en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit menta_readout
* 75 degree sinusoid behind the thermopile resistance
rheat heat 0 1.6k
vemf  emf 0 sin(0 80u 85k 0 0 -75)
eth   tpx tn emf 0 1
rth   tpx tp 5k

* decimator input
cbit  bit 0 5f

.include loop_run.spice
.end
