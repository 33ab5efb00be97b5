# 76 Loop gain of the vcmo buffer

The two-stage vcmo buffer of menta_bias is a follower with its feedback from vcmo to the gate of xbuffer_in_fb inside the cell, and it had no stability check. benches/vcmo_stability.sp places it in the whole readout, held in reset with phi1 high, so vcmo carries both chopper reset switches into the integrator plates, the four precharge switches into the refresh capacitors and the 30 fF wire at once. The transconductor, chopper and capacitor run extracted, the other blocks as schematics.

No element of the deck can be placed in series with that feedback, because the wire runs inside the cell. The bench therefore injects an AC current into the reference input half_vdd, reads the follower's H = vcmo / half_vdd and takes the loop gain as T = H / (1 - H). The row vcmo_stability holds pm_deg to at least 60 degrees at every corner.

To check the method, the loop was opened in a scratch copy of menta_bias: the gate of xbuffer_in_fb was fed from vcmo through 1 GH and driven through 1 F from an AC source, and T was read as -vcmo / gate. The table below gives `signoff sim signoff/menta.toml vcmo_stability --corner CORNER` for both.

| Corner | Bench UGF (MHz) | Bench pm_deg | Opened UGF (MHz) | Opened pm_deg |
|---|---|---|---|---|
| tt | 3.71 | 99.4 | 3.68 | 95.4 |
| ss_cold | 2.71 | 106.8 | 2.70 | 103.5 |
| ss_hot | 3.09 | 105.7 | 3.06 | 101.9 |
| ff_hot | 5.03 | 93.1 | 4.99 | 88.0 |

The bench reads 3.3 to 5.1 degrees more than the opened loop, because the reference input does not reach the first-stage output exactly as the feedback input does. The opened copy also leaves the gate capacitance of xbuffer_in_fb off vcmo. Both methods put the worst margin at ff_hot, 28 degrees or more above the limit.

Near DC, H is so close to one that T comes out with either sign (negative at ss_hot), so the bench reads the wrapped phase at the 0 dB crossing and asks only for 20 dB of loop gain at 1 Hz.

The buffer's input pair was then made twice as wide for its tail headroom (note 82). On that design the bench reads 99.8, 107.9, 106.8 and 92.4 degrees at tt, ss_cold, ss_hot and ff_hot, at 4.19, 2.99, 3.56 and 5.81 MHz (`signoff sim signoff/menta.toml vcmo_stability --samples 0`, same netlists as above). The opened loop was not run again on it.
