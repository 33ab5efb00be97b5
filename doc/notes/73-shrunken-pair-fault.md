# 73 Shrunken pair fault

The planted fault tests/faults/shrunken_pair.patch moves the decimal point of the input pair's width by two places, from 952.8 to 9.528 um, which leaves sixteen fingers of 0.5955 um on each device (0.595 um on the grid). The junction values ad, as, pd and ps stay as written for the full width. Three source/drain tracks cannot cross a finger that narrow, so layout/menta_gm.py places them below the diffusion of such a row, extends the met1 strips down to them and raises the row by the height of the tracks. Rows whose tracks fit are drawn as before, and the nominal menta_gm GDS, written with a fixed time stamp, is byte for byte that of commit 55df09f.

With the patch applied to a copy of commit 38b1ed6, `make gds` succeeds, `signoff extract signoff/menta_core.toml menta_gm` matches the schematic and `signoff run signoff/menta_core.toml --only drc` passes. The model bench was then run on the extracted transconductor with `signoff sim signoff/menta.toml model --corner CORNER --samples 0`. The table below gives its figures next to those of the nominal pair at ss_hot.

| Pair width | Corner | vn_gm_nv | gm1_us | precise_rms_deg | fast_rms_deg |
|---|---|---|---|---|---|
| 952.8 um | ss_hot | 13.9 | 320 | 0.123 | 0.820 |
| 9.528 um | ss_hot | 52.7 | 110 | 0.379 | 2.52 |
| 9.528 um | ff_hot | 46.6 | 123 | 0.225 | 1.50 |

precise_resolution allows 0.2 degree, so the row fails at both hot corners and the fault is caught. The cold corners were not run.

The first version of the fault moved the point by one place (95.28 um). It raised the input noise at ss_hot only to 20.1 nV/rtHz and precise_rms_deg to 0.160 degree (0.101 at ff_hot), under the limit, because the thermopile's 10.5 nV/rtHz at 125 C adds to the transconductor's noise in both cases. The model's rms follows the square root of vn_gm squared plus 10.5 squared, so the tenfold smaller pair raised it by only 30 percent.
