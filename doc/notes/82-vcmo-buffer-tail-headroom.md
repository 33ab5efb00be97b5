# 82 vcmo buffer tail headroom

The row bias_headroom reads the smallest VDS - VDSsat of the 21 bias devices that carry a static current, at the operating point of gm_op (bench bias_op). The locked corners met it, with 131.4 mV at ss_cold and 177.0 mV at ff_hot, but the crossing ss_hot_rc_low (ss, 1.62 V, 125 C, low resistors) read 38.1 mV on the tail of the vcmo buffer (xbuffer_tail), and fs_hot 63.2 mV. The low resistor corner and the heat raise the core current about twice, and the tail, half a vbn unit at l = 8, then needs 0.263 V of VDSsat. Its drain sits one VGS of the input pair below vcmo, 0.301 V.

The input pair of the buffer (xbuffer_in_fb, xbuffer_in_ref) is now twice as wide, w = 12 at l = 2, which lowers its VGS in weak inversion and lifts the tail. The table below gives the smallest bias margin from `signoff sim benches/crossed.toml bias_op` and `signoff sim signoff/menta.toml bias_op` on the schematic, and the phase margin of the buffer loop from a scratch AC deck. That deck breaks the loop at the gate of xbuffer_in_fb with 1 TH and injects through 1 F, with vcmo loaded by 1.4 pF behind 7 kohm and 30 fF of wire.

| Pair width (um) | Margin at ss_hot_rc_low (mV) | Margin at fs_hot (mV) | Phase margin at tt, ss_cold, ff_hot, ss_hot_rc_low (deg) |
|---|---|---|---|
| 6 (first cut) | 38.1 | 63.2 | 90.2, 96.7, 83.8, 85.4 |
| 12 (kept) | 73.4 | 97.7 | 84.6, 92.0, 77.6, 79.2 |
| 24 | 90.9 | 107.5 | 76.5, 84.3, 69.3, 70.9 |

With 140 fF in place of 1.4 pF the kept pair gives 100.7 to 110.4 degrees. The kept pair was chosen because it passes 50 mV at every crossing (73.4 to 301 mV over the eleven) for 6 degrees of phase margin. With it, bias_op reads 153.7 mV at ss_cold and 177.1 mV at ff_hot, gm_op reads gm_tau 46.4 ms (ss_cold), gm_delay 0.154 degree (ff_hot) and gm_headroom 85.1 mV (ff_hot) on the extracted transconductor, unchanged, and the startup bench reads 0 us at tt, ss_cold, ss_hot and ff_hot.
