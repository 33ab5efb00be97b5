# 70 Transconductor offset

The plan budgets up to 1 mV (3 sigma) of transconductor input offset. The new gm_offset bench holds the outputs at vcmo and divides their differential current by Gm at 1 Hz. Over 30 mismatch samples at tt on the extracted transconductor (`signoff sim signoff/menta.toml gm_offset --corner tt --samples 30`) it read -0.81 to 1.57 mV with a sigma of 0.68 mV, so the 3-sigma band about the mean runs from -1.89 to 2.17 mV, twice the plan's figure. Which devices contribute was not split out.

The offset is chopped, so it reaches the reading only through the integrator leak (plan section 4.3). The row gm_offset_3sigma now holds the transconductor to 2.5 mV, and the model takes that value for precise_error_offsets. With the comparator at 2 mV, the worst of the four sign combinations is 0.32, 0.59, 0.72 and 0.58 degree at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/menta.toml model`, extracted core), against 1.5 degrees.
