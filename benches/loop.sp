* MENTA whole-circuit loop bench
* ---------------------------------------------------------------------------
* loop.sp      whole readout with the ETF at tetf
* ---------------------------------------------------------------------------

.include ../ip/menta_readout.spice
.include ../build/etf/menta_etf.spice
.include clocks.spice

* input chop held for the run, and the EMF's added DC part in mV
vgchop gchop 0 {chop*vdd}

* readout and sensor
xdut  vdd 0 en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit menta_readout
xetf  heat 0 tp tn emf menta_etf tetf={tetf} emf_dc={emf_dc_mv*1e-3}

* decimator input
cbit  bit 0 5f

.include loop_run.spice
.end
