* ---------------------------------------------------------------------------
* menta_refsel.spice      reference select for the chopper clocks
* ---------------------------------------------------------------------------

.subckt menta_refsel vdd vss ref_lo ref_hi q chop bit ck ckb

* ---------------------------------------------------------------------------
* Select and complement
* ---------------------------------------------------------------------------
* bit is the decision q, inverted while chop is high, and selects the
* reference in both states. q and chop move only while both references are
* high, where the mux2i output stays low and cannot glitch.
xchop     q       chop    vss  vss  vdd  vdd  bit  sky130_fd_sc_hd__xor2_1  $ smallest kit XOR, bit settles long before the references move

* The strong inverter loads ckb and drives ck fast, which keeps ck within
* 0.2 ns of ckb at ss_cold.
xselect   ref_lo  ref_hi  bit  vss  vss  vdd  vdd  ckb  sky130_fd_sc_hd__mux2i_4
xinvert   ckb     vss     vss  vdd  vdd  ck   sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwire_bit  bit  vss  2f
cwire_ckb  ckb  vss  2f
cwire_ck   ck   vss  2f

.ends menta_refsel
