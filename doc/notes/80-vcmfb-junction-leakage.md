# 80 Junction leakage on vcmfb

The loop bench read cm_first_mv = 11.9 mV at ff_hot on the extracted core, against 10 mV. The offset is settled, not a start-up residue: it moved by 0.1 mV from the first measured strobe to the last. Note 22 put the hot part down to about 0.3 fC per period leaving vcmfb and ruled leakage out, because regular-Vt switches, which cut the channel leakage, changed nothing. The charge is junction leakage instead. The five minimum nfet_01v8_lvt switches on vcmfb and on the refresh bottom plates (xshare_bottom_p, xshare_bottom_n, xreset, xprecharge_bottom_p, xprecharge_bottom_n) had their bodies on vss, so each drain and source diffusion of 0.12 um2 sat reverse biased by vbn. In these models such a diffusion leaks about 8 pA to the substrate at 125 C (7.8 pA at 0.5 V in a one-device deck at ff_hot). The vcmfb node is held only through the refresh capacitors, so the leak pulls it low and the sink current falls until the output common mode is high enough to return the charge.

## Scratch runs

A scratch deck ran the whole readout at ff_hot with the extracted transconductor, chopper and integrating capacitor and every other block as a schematic, clocked as in the loop bench, with a bare 5 kohm resistor in place of the ETF. Reset ends at the first strobe, and the deck reads the output common mode against vcmo and vcmfb against vbn just ahead of the strobes of periods 8 to 23. The table below gives the readings at the strobes of periods 16 and 23, for three versions of menta_cmfb.

| Version | Common mode at 16 and 23 (mV) | vcmfb - vbn (mV) |
|---|---|---|
| as drawn, bodies on vss | 11.87, 11.80 | 1.68 |
| as drawn, junction areas and perimeters of the five nfets set to zero | -2.45, -2.48 | 1.34 |
| the five nfets in a p-well on vbn (kept) | -3.29, -3.35 | 1.30 |

Zeroing the five junctions removes 14.3 mV of the offset, which proves the cause. The remaining -2.5 to -3.3 mV is of the opposite sign and is left as it is.

## Fix

The five nfets now sit in one p-well isolated by a deep n-well on vdd, and the p-well is tied to vbn. Their diffusions are then within a few mV of their body, because vcmfb and the bottom plates stay near vbn. The kit's nfet_01v8_lvt has a body terminal, so the schematic only moves the bodies to vbn. The deep n-well adds a p-well junction on vbn, which the kit models as sky130_fd_pr__model__parasitic__diode_pw2dn. For a p-well of 6 x 4 um it gives 9.2 fF and 31 pA at ff_hot with 1.4 V across it (one-device deck). The leak flows into vbn, which is driven through the 1 Mohm vbn filter, so it moves vbn by about 30 uV. The same diode in menta_cmfb stopped the operating point of gm_op from converging at ss_cold (vbn came out at -0.46 V after failed gmin stepping), so the schematic carries the junction as a 10 fF capacitor from vbn to vdd.

Moving the bodies to vbn removes the body effect of the five switches, so they conduct harder and carry a little more channel charge. The pfets beside them, which cancel their injection, were left as they are. The common mode in the table above and the loop runs below include that injection.

## Loop runs

The table below gives the loop figures from `signoff sim signoff/menta.toml loop --samples 0` with the p-well, on the extracted transconductor, chopper and integrating capacitor and the present comparator (doc/notes/81), with the vcmo buffer pair before doc/notes/82. The common mode at the last measured strobe, read from loop.dat, is given beside cm_first_mv.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cm_first_mv | -1.98 | -5.14 | -4.17 | -3.30 |
| common mode at the last strobe (mV) | -1.99 | -5.03 | -4.14 | -3.36 |
| error_deg | 0.210 | 0.243 | 0.159 | 0.158 |
| start_steps | 0.27 | 0.17 | 0.31 | 0.25 |
| step_mv | 11.10 | 8.47 | 4.69 | 11.14 |
| step_formula_gap_pct | -0.66 | 4.30 | -4.69 | -5.32 |
| model_gap_deg | 0.036 | 0.011 | 0.039 | 0.044 |
| power_mw | 0.285 | 0.186 | 0.272 | 0.534 |
| density | 0.4488 | 0.2505 | 0.7551 | 0.7548 |

Before the change the same bench read 11.9 mV at ff_hot. The cmfb bench reads 82.0, 79.2, 80.4 and 82.2 degrees of phase margin at tt, ss_cold, ss_hot and ff_hot (82.2 degrees at ff_hot before the change).

With the wider vcmo buffer pair of doc/notes/82 the loop was run again at ss_cold and ff_hot. ss_cold read the same figures within the last digit (cm_first_mv -5.14, error_deg 0.2425, power_mw 0.186). ff_hot read cm_first_mv -3.30, error_deg 0.141, model_gap_deg 0.027 and power_mw 0.531, with the other figures unchanged.
