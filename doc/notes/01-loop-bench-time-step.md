# 01 Loop bench time step

With reltol = 1e-4 the loop bench took 147,000 time points for its first 12 periods, about 18 s of CPU per period, which puts the whole 161-period record near 50 minutes. Every clock edge and comparator decision forced steps of a few picoseconds, and the tight tolerance kept the step short long after each edge. The bench now runs with reltol = 1e-3, vntol = 0.1 uV, chgtol = 1e-16 and Gear integration, which takes about 1,400 time points per period and 270 to 300 s for the whole record. The integrator charge is resolved to well under a step (0.16 mV of drift per period would cost 0.85 degree), and the known-answer bench checks the remaining simulator error.

## Looser truncation control

The extracted core made every whole-circuit run about 1.5 times slower than the schematic (95 s against 65 s for the first 12 periods at tt, with the same 13,600 accepted time points), because the drawn transconductor is simulated finger by finger. Twelve loaded periods spent 67 percent of their time loading the devices, so the number of Newton iterations sets the run time. The table below gives the first 12 periods at tt on the extracted core with `.options acct`, one option changed at a time.

| Options | Iterations | Accepted points | Rejected points |
|---|---|---|---|
| reltol = 1e-3 (before) | 53,960 | 13,644 | 3,793 |
| maximum step 80 ns | 51,020 | 12,125 | 3,807 |
| method = trap | 39,486 | 10,608 | 2,446 |
| trtol = 14 | 39,140 | 10,041 | 2,346 |
| reltol = 2e-3 | 38,639 | 10,031 | 2,349 |
| trtol = 14 and reltol = 2e-3 | 26,516 | 7,666 | 1,119 |

The clock edges take most of the points (60 to 140 per edge, against 4 per 5 degrees between them), so a longer maximum step does little. The bench now runs with trtol = 14 and reltol = 2e-3. Whole runs of the extracted core before the PMOS gain boost, with the old and the new options, gave the figures below.

| Run | Old options | New options |
|---|---|---|
| loop, tt, error_deg | 0.3106 | 0.3379 |
| loop, ss_hot, signed_error_deg | 0.0389 | 0.0586 |
| known_answer, tt, density | 0.4549 | 0.4549 |

The reading moves by 0.02 to 0.03 degree, which is small against the 1.2 and 2.0 degree rows and against the spread over corners, and the known-answer density is unchanged to four places.

## Run time in CI

The mean EMF of the ETF comes within about 1 uV of its final value by 12 periods and within 0.3 uV by 16 (0.2000 mV at 8, 0.2038 mV at 16 and 0.2040 mV at 32 periods, loop at tt on the schematic), so the warm-up is now 16 periods instead of 32. Two further options were tried on the first 12 periods and dropped. method = trap with the new tolerances cut the iterations by another 12 percent and chgtol = 1e-15 by 11 percent, each at a cost in accuracy that was not measured, and KLU in place of the sparse solver took the same time (145 against 146 s), because the matrix is small and device evaluation dominates.

With these changes a whole-circuit run of the extracted core takes 1,000 to 1,130 s of CPU with eight runs sharing eight cores (1,570 to 1,840 s before). CI runs eleven of them (four corners, three mismatch samples at tt, three at ss_hot and the known answer), so they fill the eight cores twice, and CI took 2,420 s in a fresh clone of commit aa38c96 and 1,804 s in one of commit 62433c9 (loop runs of 744 to 860 s of CPU there), against the 30 minutes that the plan aims at. The run time of a loop varies by that much from one CI run to the next on this machine, so CI sits at the aim rather than inside it.

The loop bench now also runs the real-number model on its own record, and its block decks add about 90 s of CPU to each run. A maximum time step of 80 ns instead of 40 ns was tried on the extracted core of commit ed0d15b (scratch runs, `signoff sim` at tt and ss_hot). It cut the CPU of the tt run from 660 to 478 s and moved its error from 0.2015 to 0.2056 degree, but at ss_hot two windows stepped against their bit (window 25 rose by 3.5 mV with bit 1), so the record was rejected and the bench keeps 40 ns. CI took 2,367 s in a fresh clone of commit 6121f90, with seven whole-circuit runs at 1,010 to 1,060 s of CPU in the first wave and the three ss_hot samples and the known answer in the second, and 2,179 s in one of commit be6d8fd, whose loop runs took 780 to 860 s of CPU.
