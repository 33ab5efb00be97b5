# 35 Comparator offset through the integrator leak

The loop holds the integrator at the comparator threshold at every strobe, so every integrator leak takes a charge proportional to the comparator offset in each period, for both bits alike. The swapped output capacitance of the transconductor (about 80 fF per node) gives a leak time constant near 1 ms, and at ss_hot, where the step between the references is only 5 mV, the offset then moves the reading by about 0.13 degree per mV.

The offset bench (benches/comparator_offset.sp, bisection from either held bit, 30 fixed-seed samples at tt) read a sigma of 5.5 mV on the StrongARM with its 6/0.5 lvt pair, so its 3-sigma offset was about 16.5 mV. Note 27 had taken 2 to 3 mV from five samples.

The comparator now has a static preamplifier ahead of the StrongARM: an nfet_01v8 pair of 50/4 on a mirrored tail of 7 uA at tt, with 150 kohm res_high_po loads. The tail copies (vdd - vgs) / r_ref, so the load drop and with it the gain (7.9 to 11.1 over the four locked corners, from a DC sweep of the schematic) follow the supply and the resistor corner cancels. The lvt pair of the first attempt had about 1.4 times the threshold mismatch of the regular device at the same area. The StrongARM pair moved to nfet_01v8 8/1 and the latch devices to 2/0.3, because behind a gain near 5 the latch mismatch still set half of the offset. The preamplifier costs about 15 uW, and the kickback onto the plates fell from 0.034 fC to under 0.001 fC at every locked and crossed corner (bench kickback).

The table below gives the sigma of each attempt from the offset bench, on the schematic.

| Attempt | Change | Offset sigma, tt, 30 samples |
|---|---|---|
| landed | StrongARM, lvt pair 6/0.5 | 5.51 mV |
| 1 | lvt preamplifier 20/2 on a 48 kohm tail resistor, 73 kohm loads, gain 5.4 | 3.37 mV |
| 2 | nfet_01v8 preamplifier 50/4 on a mirrored tail, 150 kohm loads, StrongARM pair nfet_01v8 8/1 | 0.68 mV |
| 3 | as 2, latch devices 1/0.15 to 2/0.3 | 0.45 mV (3 sigma about the mean, -1.39 to 1.29 mV) |

The loop bench was then run at ss_hot with a voltage source in series with the comparator's positive input, in a scratch copy of menta_readout, at plus and minus the 3-sigma offset of each design. All other blocks were the landed schematics, so these figures are from the schematic.

| Design | Inserted offset | Signed error at ss_hot | Shift from nominal |
|---|---|---|---|
| landed | 0 | +0.049 deg | |
| landed | +16.5 mV | +1.972 deg | +1.92 deg |
| landed | -16.5 mV | -2.347 deg | -2.40 deg |
| preamplifier | 0 | +0.002 deg | |
| preamplifier | +1.4 mV | +0.208 deg | +0.21 deg |
| preamplifier | -1.4 mV | -0.148 deg | -0.15 deg |

The 3-sigma comparator offset now costs at most 0.21 degree at ss_hot against the 0.4 degree of the error budget. The row comparator_offset_3sigma holds the 3-sigma offset within 2 mV, which costs about 0.25 degree at the measured 0.13 degree per mV, which leaves room for the wiring that the extracted core adds to the leak.
