# 78 Offsets at every corner

The model's row precise_error_offsets runs four cases with the comparator and transconductor offsets at plus and minus 2 mV and 2.5 mV, the limits of comparator_offset_3sigma and gm_offset_3sigma. Those rows are held at tt only, and the model took the same offsets at every corner. The offset benches were therefore run once at the other corners with 30 mismatch samples each, for example `signoff sim signoff/menta.toml comparator_offset --corner ss_hot --samples 30`. The transconductor ran extracted, the comparator and bias as schematics.

The table below gives 3 sigma about the mean of 30 samples, lower and upper, in mV.

| Corner | Comparator | Transconductor |
|---|---|---|
| tt | -1.51, +1.50 | -1.80, +1.74 |
| ss_cold | -1.43, +1.42 | -1.83, +1.77 |
| ss_hot | -1.69, +1.71 | -1.79, +1.73 |
| ff_hot | -1.64, +1.67 | -1.80, +1.73 |

Every corner lies inside the tt limits, by 0.29 mV for the comparator (ss_hot) and 0.67 mV for the transconductor (ss_cold). The comparator bench finds its threshold to 98 uV. The model keeps the tt limits at every corner, which overstates the offsets everywhere, and the row's about text says so. Taking each corner's own offsets would add 30 samples of both benches to every corner of the model, about 10 minutes of one core per corner for the comparator alone, and would use a smaller offset than the limit that the design is held to.

The comparator's preamplifier pair then became nfet_01v8_lvt with a wider tail (note 81), and its offset was run again at the other corners on the merged design (`signoff sim signoff/menta.toml comparator_offset --corner ss_cold,ss_hot,ff_hot --samples 30`, schematic). The table below gives 3 sigma about the mean, lower and upper, in mV. At tt the same bench reads 1.81 mV on the worse side (note 81).

| Corner | Comparator, lvt pair |
|---|---|
| ss_cold | -1.67, +1.75 |
| ss_hot | -1.82, +1.87 |
| ff_hot | -1.81, +1.85 |

Every corner still lies inside the 2 mV limit, by 0.13 mV at ss_hot, so the tt limits still stand in.
