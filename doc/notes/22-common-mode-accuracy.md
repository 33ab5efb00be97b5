# 22 Output common mode after reset

The loop bench read the output common mode at the first measured strobe 1.9, -11.2, 4.8 and 20.6 mV from vcmo at tt, ss_cold, ss_hot and ff_hot, against 10 mV. A scratch transient of the transconductor, chopper, integrator and CMFB, clocked as in the loop with rst released at the first strobe, gave -1.3, -11.9, 6.5 and 18.3 mV and settles within about 15 periods. The reset-state current error of the transconductor (gm_op.hold_current_ua) is -1.1 uA at ss_cold and +0.4 to +0.8 uA at ff_hot, and one CMFB unit per side turns 1 uA into about 10 mV. At the hot corners a second part appeared once the refresh capacitors were made smaller: at ff_hot vcmfb sat only 1.1 mV above vbn, yet the refresh capacitors held 13 mV more during phi2 than their precharge, so about 0.3 fC per period leaves the vcmfb node and the error grows as 1 / Cr.

The table below gives each attempt, with the common mode at the last strobe of 32 periods in the scratch transient, in mV, at tt, ss_cold, ss_hot and ff_hot.

| Attempt | Change | Common mode |
|---|---|---|
| first cut | Cr = 50 fF, one of ten sink units per side under CMFB control | -1.3, -11.9, 6.5, 18.3 |
| 1 | three of ten sink units under CMFB control, Cr = 20 fF | 0.7, -2.9, 12.7, 20.6 |
| 2 | on top of 1, pfet_01v8_lvt switches beside the nfet on both refresh bottom plates | -1.1, -4.3, 9.4, 15.5 |
| 3 | on top of 1, regular-Vt nfet for the switches on vcmfb and the bottom plates | 0.7, -3.0, 12.2, 19.8 |
| kept | attempt 2 with Cr = 25 fF | -1.1, -4.3, 7.9, 13.3 |

Attempt 1 with Cr back at 50 fF gave 7.0 and 12.3 mV at ss_hot and ff_hot, which separates the 1 / Cr part (about 0.28 fC at ff_hot) from a fixed 7 mV. The pfet of attempt 2 is sized to carry the same channel charge as the nfet near vbn, and removed about a quarter of the hot error. Attempt 3 cut the subthreshold leakage on vcmfb by about a hundred and gave nothing, so the loss is not leakage; lengthening the nfets of the top share switches to match their pfets gave nothing either. The kept design meets 10 mV at tt, ss_cold and ss_hot and misses it at ff_hot with 13.3 mV. The cmfb deck's copy of the vcmfb gate load was one unit per side and now has three, as the transconductor does.

Attempt 3 ruled out channel leakage only. The hot part is junction leakage of the minimum nfet diffusions on vcmfb and the refresh bottom plates, which a regular-Vt switch keeps, and note 80 gives the runs that show it and the fix.
