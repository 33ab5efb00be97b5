# 77 Small figures that were rounding

Three benches gave a figure of zero that said nothing about the design.

## 1 Decimator count width

The decimator bench fed the decimator the model's bitstream only, whose density stays near one half, so no count came near full scale. A decimator whose integrators and combs were one bit too narrow (24 instead of 25 bits) passed it with 0 failures in 15 compared counts. The bench now holds the bit at 1 and then at 0 for 3N bits at N = 4096 and again at N = 64, which covers one whole window of 2N - 1 bits at any phase, and it fails unless at least one full-scale count (N squared) and one zero count were compared at each ratio. With the narrow decimator (tests/cases/decimator/narrow_count.patch) applied to a copy, the bench reports 1 failure in 27 compared counts, the all-ones count at N = 4096, read as 0 against 16777216. The unpatched decimator gives 0 failures in 27. A pytest case runs both.

## 2 Reset test samples

The reset test printed how many times it sampled the outputs, and its parser read only unknown_outputs, so a test that sampled nothing reported 0 unknown outputs. The parser now reads the sample count as well, and a count of zero is an error, so the bench gives no figure. The reset test takes 16832 samples.

## 3 Chopper charge

benches/chopper_charge.sp subtracted four `meas find` values of the plates near 0.9 V, each kept to about 7 digits, so its 0.000 fC was the quantisation of the difference. The plate difference is now found as one vector. The table below gives `signoff sim signoff/menta_core.toml chopper_charge --corner CORNER` on the extracted chopper and capacitor with the deck's own tolerances.

| Corner | Plate difference, start (nV) | Plate difference, end (nV) | charge_fc |
|---|---|---|---|
| tt | -2.18 | -11.11 | 0.0000893 |
| ss_cold | -8.68 | -19.33 | 0.000107 |
| ss_hot | -7.64 | -21.04 | 0.000134 |
| ff_hot | -8.02 | -21.41 | 0.000134 |

A scratch run of the tt deck with reltol and vntol ten times tighter gave 0.0000893 fC again. The worst figure is about a thousandth of the 0.15 fC limit.
