* MENTA whole-circuit loop bench
* ---------------------------------------------------------------------------
* loop.sp      whole readout with the ETF at tetf
* ---------------------------------------------------------------------------

.include ../ip/menta_readout.spice
.include ../build/etf/menta_etf.spice
.include clocks.spice

* input chop held for the run
vgchop gchop 0 {chop*vdd}

* readout and sensor
xdut  vdd 0 en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit menta_readout
xetf  heat 0 tp tn emf menta_etf tetf={tetf}

* decimator input
cbit  bit 0 5f

.include loop_run.spice
.end
