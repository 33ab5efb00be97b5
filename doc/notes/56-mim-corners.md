# 56 Integrator capacitance at the corners

The budgets of the loop take C = 20 pF at every corner, but the kit moves the MIM capacitance by its cap corner, and signoff/menta_core.limits.toml pairs cap = high with both ss corners and cap = low with ff_hot. The kit's MIM area capacitance is 2.0 fF/um2 at the typical corner, 2.23 fF/um2 at cap = high and 1.78 fF/um2 at cap = low, with 0.15, 0.245 and 0.055 um added to the drawn width and length. The table below gives cap_pf from the cint_cap bench (`signoff sim build/scratch/cint/core.toml cint_cap --samples 0`).

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 20.000 pF | 20.168 pF |
| ss_cold | 22.470 pF | 22.637 pF |
| ss_hot | 22.470 pF | 22.637 pF |
| ff_hot | 17.665 pF | 17.833 pF |

The steps of the loop scale with 1/C, so the smallest step between references, 5.3 mV at ss_hot for 20 pF, becomes 4.7 mV, and the ff_hot step of 7.9 mV becomes 8.9 mV. The leak time constant Rout,diff C scales with C. The core_gm_tau row multiplies the output resistance by 20 pF, so at ff_hot the integrator's own time constant is 11% below that figure, and at the ss corners it is 13% above it.

Mismatch moves the total by little, because sixteen units average their draws. Thirty samples at tt on the extracted netlist gave 20.165 to 20.170 pF (sigma 0.9 fF).

The row core_cint_cap bounds cap_pf to 20 pF +-15%, from 17 to 23 pF. Within it the steps and the offset triangle stay within 15% of the section 4.1 table, and the time constant within 15% of the core_gm_tau figure. The extracted capacitor meets the row at every corner, by 1.6% at the ss corners and by 4.9% at ff_hot.
