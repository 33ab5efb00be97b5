# 81 Comparator tail headroom

The comparator's preamplifier tail (xpre_tail) had 34 mV of VDS - VDSsat at ss_cold with both inputs at vcmo, and -27 mV with them 80 mV below vcmo, where the integrator common mode sits for 3 to 5 periods after reset. Its drain is the source of the input pair, so its VDS is the input level less the pair's VGS. The regular-Vt pair of w = 50, l = 4 needs about 0.65 V of VGS at ss_cold, which left the tail 0.158 V (0.097 V with the low inputs) against a VDSsat of 0.124 V.

The bench comparator_op (benches/comparator_op.sp) biases the comparator from menta_bias, with the integrating capacitor at vcmo through 100 kohm and the strobe held low. It reads `show m : vds vdsat` at two operating points, inputs at vcmo and 80 mV below it, and menta/headroom_post.py takes the smallest margin of the four preamplifier devices. The StrongARM and the SR latch are clocked and have no static headroom. The row comparator_headroom holds that margin at 50 mV or more at ss_cold and ff_hot.

The table below gives each attempt, with the tail voltage at the low inputs and the smallest margin, from `signoff sim signoff/menta.toml comparator_op --samples 0` on the schematic. The tail was the smallest margin throughout.

| Attempt | Change | Tail at ss_cold (V) | Margin at ss_cold (mV) | Margin at ff_hot (mV) |
|---|---|---|---|---|
| first cut | regular-Vt pair, tail w = 8, l = 4 | 0.097 | -26.7 | not run |
| 1 | pair of nfet_01v8_lvt, same size | 0.193 | 68.8 | 205.3 |
| kept | as 1, tail and its mirror diode twice as wide (16 and 8 um) | 0.194 | 103.3 | 264.1 |

The lvt pair lifts the tail by about 0.1 V. The wider mirror keeps its 2:1 ratio and lowers the tail's VDSsat from 0.124 to 0.091 V at ss_cold. With the kept design, comparator_offset_3sigma reads 1.81 mV at tt over 30 samples (`signoff sim signoff/menta.toml comparator_offset --corner tt --samples 30`, schematic), against 1.51 mV with the regular-Vt pair in the datasheet and a limit of 2 mV. The kickback bench reads 0.00010, 0.00023, 0.00012 and 0.00008 fC at tt, ss_cold, ss_hot and ff_hot against 0.15 fC, with a decision time of 1.6 ns at ss_cold, and the refsel bench 0.54 and 0.51 ns at ss_cold against 3 ns (schematic).

At the eleven crossings of benches/crossed.toml comparator_op reads 83.1 to 296.3 mV with the kept design, least at ss_cold_rc_low. The bias block got the row bias_headroom on the same post step, and note 82 gives its runs.
