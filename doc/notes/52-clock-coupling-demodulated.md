# 52 Clock coupling demodulated onto the plates

The first chopper drawing injected 0.071 fC of differential charge per period into the plates (chopper_charge on the extracted layout at tt), where the schematic gives zero. Coupling straight from ck and ckb to a plate cancels over a period, because each clock rises and falls once. Coupling into inp and inn does not, because the charge that a clock edge puts on a transconductor-side node goes to whichever plate that node is switched to around the edge, and the two edges of a period split it differently. What remains is set by how much more one clock couples to inp than the other, compared with the same difference on inn.

Magic's coupling capacitances from each clock to the transconductor-side nodes, and chopper_charge on each extracted drawing, are listed below (charge in fC, samples 0).

| Drawing | ck-inp, ckb-inp, ck-inn, ckb-inn (fF) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1: gate channel between the lines, met3 straps for inp, inn, outp and outn | 0.15, 0.18, 0.17, 0.18 | 0.071 | not run | not run | not run |
| 2: source/drain channel between the lines, both clock tracks over every row, clock straps on one side | 0.20, 0.10, 0.18, 0.11 | 0.023 | 0.021 | 0.030 | 0.034 |
| 2a: as 2, with ckb instead of ck nearest the pfet line | 0.18, 0.11, 0.12, 0.17 | 0.138 | not run | not run | not run |
| 3: as 2, with inp and inn on the shared middle strips | 0.09, 0.08, 0.09, 0.08 | 0.000 | 0.000 | 0.000 | 0.001 |

Drawing 2a shows the mechanism: moving one clock track changed the figure sixfold. In drawing 3 each transconductor-side node is a single column between the two lines, flanked by one ck and one ckb gate in each row, so both clocks couple to it alike. Drawing 3 is the one kept.

With 20 mismatch samples at tt (fixed seeds, drawing 3) the figure ranged from 0.003 to 0.041 fC, 0.048 fC at the mean plus three sigma, against the budget of 0.15 fC.
