# 40 Transconductor layout

## 1 Floorplan

layout/menta_gm.py draws menta_gm from the device lines of ip/menta_gm.spice, so every finger has the model, w, l and finger count of its line. The p half (outp, fold_p and their devices) is drawn left of the centre line and the n half is its mirror image. Three regions are stacked from the bottom up: the input pair in its own n-well, tied to the tail; the NMOS rows in a substrate ring; and the PMOS rows in the supply well. The two output trunks run straight from the NMOS cascode drains up to the inner drain strips of the PMOS cascodes, whose rows face each other across the gap between the wells.

The finger rows and their arrangement are given below.

| Devices | Fingers | Arrangement |
|---|---|---|
| pair_p, pair_n | 16 each, 59.55 um | one row, units of two fingers sharing a drain in the order ABBAABBAABBAABBA, one dummy at each end |
| sink, sink_cmfb | 7 and 3 each side, 8.53 um | one row, units of two sharing a drain alternating between the halves, the CMFB fingers spread over the units, one dummy at each end |
| load_p, load_n | 4 each, 15.52 um | one row, units in the order ABBA, one dummy at each end |
| tail | 16, 15.59 um | one row, one dummy at each end |
| tail_cascode | 8, 12.4 um | one row, one dummy at each end |
| cascode_p | 4 each, 22.44 um | one row each side, one dummy at each end on the load node |
| cascode_n, boost_n, boost_cascode_n, boost_load_n, boost_comp | 1, 2, 1, 1, 1 | one row each side, mirrored |
| boost_zero | 20 um of res_high_po, w = 0.35 | one each side, mirrored |

Every dummy has its gate on its own source/drain net, so that LVS drops it. Each row carries its source/drain nets on met2 tracks across its diffusion and its gate nets on met2 tracks above its gate contacts. The met1 of each source/drain strip is kept only 0.5 um either side of its via (note 45), and the li of the strip carries the current along the finger. The nets pass between rows on vertical met3 trunks: shared nets within 5 um of the centre line, the nets of one half between 7.5 and 11.5 um from it. Each region has its tap ring and a tap strip between each pair of rows, and every port is labelled on its met3 trunk.

## 2 Checks

`signoff run` with --only drc,lvs, on a configuration of kind analog that lists menta_gm with build/gds/menta_gm.gds, reports zero DRC errors in both decks and an LVS match. The cell is 41339 um2.

## 3 Extracted wiring

Magic's extraction (`signoff extract`) gives the wiring capacitance below, summed over every coupling of the net.

| Net | p half | n half |
|---|---|---|
| outp, outn | 14.6 fF | 14.6 fF |
| fold_p, fold_n | 114.9 fF | 112.0 fF |
| ngate_p, ngate_n | 17.6 fF | 17.9 fF |
| inp, inn | 61.2 fF | 59.8 fF |

More than half of an output's wiring (8.1 fF) couples to vbpc, along the li of the drain strips of the PMOS cascodes beside their gates. Inside the pair the same li couples fold_p 43 fF to the tail and 24 fF to inn, and inp 32 fF to the tail.

## 4 Extracted figures

The table below compares the schematic with the extracted layout, each from `signoff sim` of one bench at one corner with --samples 0 (with --schematic for the schematic), at tt, ss_cold, ss_hot and ff_hot.

| Figure | Limit | Schematic | Extracted |
|---|---|---|---|
| boost.boost_pm_deg | at least 45 | 63.0, 59.0, 60.5, 65.4 | 59.0, 55.6, 57.2, 61.6 |
| gm_op.phase_deg | at most 0.2 | 0.160, 0.154, 0.183, 0.179 | 0.171, 0.166, 0.195, 0.190 |
| gm_op.tau_ms | at least 10 | 29.6, 28.3, 11.2, 13.5 | 29.6, 28.5, 11.2, 13.5 |
| gm_op.cout_ff | at most 20 | 43.3, 42.6, 59.9, 54.7 | 60.5, 59.7, 79.9, 74.0 |
| gm_op.gm_us | | 369.6, 286.1, 335.8, 474.4 | 369.6, 285.8, 335.5, 474.6 |
| gm_op.vds_margin_min_mv | at least 50 | 243.5, 151.7, 155.9, 93.7 | not read, see note 44 |
| gm_noise.vn_nv | at most 15 | 11.69, 12.35, 13.58, 11.23 | 11.69, 12.34, 13.58, 11.23 |
| gm_psrr.psrr_db, no mismatch | | 273.9, 262.8, 273.5, 271.6 | 151.8, 151.1, 148.6, 141.6 |

With ten mismatch samples at ss_cold, gm_psrr reads 88.3 to 113.9 dB on the schematic and 91.3 to 106.9 dB on the extracted layout, against 75 dB. The extracted lag at ss_hot is 0.005 degree inside its limit. It rises from the schematic mainly through the gate coupling inside the pair, which adds to the input pole (note 45). The output capacitance stays the open item of note 21, with 14.6 fF of wiring above the devices.
