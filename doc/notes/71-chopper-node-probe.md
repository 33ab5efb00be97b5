# 71 Chopper node probe

The first model_gm deck read the swapped capacitance of one transconductor-side chopper node as -25.3 pF at tt. The 1 A test current went in at gmp alone and returned through the plate hold to vcmo. vcmo is the output of menta_bias, about 3 kohm at 1 MHz and no AC ground, so the plates moved by 3 kV and the node looked inductive.

The test current now goes in at gmp and out at gmn, so vcmo carries none of it, and the node reads 21.3 fF at tt (transconductor output, chopper junctions and the readout's 5 fF of wire). gm_op.sp measures its own output capacitance with the outputs open and is not affected.
