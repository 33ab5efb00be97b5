* ---------------------------------------------------------------------------
* menta_readout.spice      MENTA readout top level
* ---------------------------------------------------------------------------
* The thermopile's tn pin is the vcmi net of the bias block.

.subckt menta_readout vdd vss en rst chop drive ref_lo ref_hi strobe phi1 phi2
+ tp tn heat bit

* bias and heater driver
xbias  vdd vss en vbp vbpc vbnc vbn tn vcmo               menta_bias
xdrv   vdd vss en chop drive heat                         menta_driver

* signal path
xgm    vdd vss tp tn gmp gmn vbp vbpc vbnc vbn vcmfb      menta_gm
xchop  vdd vss gmp gmn intp intn ck ckb rst vcmo          menta_chopper
xcint  intp intn                                          menta_cint
xcmfb  vdd vss intp intn vcmo vbn phi1 phi2 rst vcmfb     menta_cmfb
xcmp   vdd vss intp intn strobe q qb                      menta_comparator
xsel   vdd vss ref_lo ref_hi q chop bit ck ckb            menta_refsel

* wire loads, estimated
cw_gmp   gmp  vss 5f
cw_gmn   gmn  vss 5f
cw_intp  intp vss 20f
cw_intn  intn vss 20f
cw_ck    ck   vss 15f
cw_ckb   ckb  vss 15f
cw_q     q    vss 5f
cw_bit   bit  vss 10f
cw_vcmo  vcmo vss 30f
cw_tp    tp   vss 10f
cw_tn    tn   vss 10f
cw_heat  heat vss 50f

.ends menta_readout
