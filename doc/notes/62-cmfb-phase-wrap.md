# 62 Common-mode loop phase wrap

The cmfb bench read a phase margin of 438.2 degrees at ss_cold on the extracted core, while tt, ss_hot and ff_hot read 79.7 to 81.6 degrees. The bench takes the loop phase with cph(), which unwraps from the first frequency point. At ss_cold the phase at 10 Hz started one turn away from the other corners, so the phase at the unity-gain frequency came out as +258.2 degrees instead of -101.8. The row still passed, but only because a figure above 180 degrees cannot fall under its limit.

The margin is now folded into -180 to 180 degrees after the subtraction, and ss_cold reads 78.2 degrees (`signoff sim signoff/menta.toml cmfb`, four corners, extracted core). The other corners are unchanged.
