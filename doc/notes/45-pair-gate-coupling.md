# 45 Gate coupling of the drawn input pair

The first extracted menta_gm read a lag of 0.1987 degree at ss_hot in gm_op, against 0.183 on the schematic and a limit of 0.2. Magic gave inp and inn 84 and 83 fF of wiring, nearly all of it inside the pair, where the met1 and li of every source/drain strip run the full 59.55 um beside the gate poly (inp 44 fF to the tail, 35 fF to fold_n). The same strips gave each folding node 190 fF. On the schematic, 44 fF from each input to the tail and 35 fF to the opposite folding node raised the ss_hot lag from 0.1832 to 0.1908 degree, while 140 fF more on each folding node left it at 0.1832. The input wiring adds to the pole of the 5 kohm source, so it counts directly in the lag. Moving the boost loads next to the PMOS cascodes shortened the boost outputs by 2.4 fF and moved the lag only to 0.1983 degree.

The met1 of each source/drain strip is now cut to 0.5 um either side of its via, with its mcons, and the li carries the current along the finger. This removed 23 fF from each input, 75 fF from each folding node and 1.5 fF from each output. The extracted lag at ss_hot is 0.1953 degree and the boost bench reads 55.6 degrees at ss_cold, against 53.3 before. The li that remains beside the gates holds 32 fF of each input to the tail.
