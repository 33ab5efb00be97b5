# 61 Delay at ff_hot after the weak-inversion core

The weak-inversion core of note 60 sets the unit to 4.6 uA at 27 C, and vcmi is 0.44 V at tt. vcmi now follows the core current, which is PTAT and free of the resistor corner, so it is 0.34 V at ss_cold and 0.55 to 0.58 V at 125 C.

With vcmi at 0.40 V at tt (run a2), gm_op gave 0.207 degree at ff_hot against the 0.2 degree of gm_delay. The original bias gave 0.190 there with 219 uA and vcmi at 0.574 V, while a2 had 190 uA and 0.528 V. The pair's drain voltage fell from 267 to 223 mV, and its drain conductance adds to the quadrature share that the inductive folding node takes. A lower current also slows the boost loop.

The vcmi resistor went from 220 to 240 um (run a3), which puts vcmi at 0.438 V at tt. The table below gives phase_deg before and after.

| Corner | a2 | a3 |
|---|---|---|
| tt | 0.175 | 0.172 |
| ss_hot | 0.197 | 0.192 |
| ff_hot | 0.207 | 0.197 |
| fs_cold | 0.209 | 0.195 |
| ff_hot_lv | 0.215 | 0.202 |
| fs_hot | 0.344 | 0.262 |
| ff_hot_rc_high | 0.225 | 0.213 |

The higher vcmi also took the fs_hot input pair from 34 to 74 mV. At ss_cold the tail node rose from 0.857 to 0.884 V and the smallest margin stayed at 99 mV. vcmi is 10% above the 0.4 V of the plan at tt. Raising the current instead would cost tau at ss_hot, which fell to 8.0 ms at 171 uA in run a1.
