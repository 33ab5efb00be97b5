# 87 Folding sink centroid and pair tap column

## 1 Folding sinks

The folding sinks (sink_p, sink_n, seven fingers each) and their CMFB share (sink_cmfb_p, sink_cmfb_n, three fingers each) are drawn in one row of ten units, each of two fingers of l = 8 um sharing a drain, at a finger pitch of 8.28 um. The units alternated between the halves (ABABABABAB), so the fold_p and fold_n units lay one unit, 16.6 um, apart in centroid, and with the CMFB fingers spread as they were the sink devices alone lay 34.3 um apart and the CMFB devices 24.8 um. A linear gradient along the row then reaches the folding nodes as an offset.

The units are now ordered ABBAABBAAB. Ten units cannot give both halves one centroid, because the unit positions of a half add up to 22 or 23, never 22.5, so the halves lie 0.4 finger (3.3 um) apart, the least possible. Within each half the CMFB fingers are fingers 1, 9 and 17 of fold_p and 5, 11 and 13 of fold_n (counting from 0 past the left dummy), which puts the sinks 0.29 finger (2.4 um) and the CMFB shares 0.67 finger (5.5 um) apart.

## 2 Tap column in the input pair

The input pair was one row of 32 fingers, 59.55 um tall, inside its n-well ring, and its farthest diffusion lay 14.74 um from an n-tap against the 15 um of LU.3 (note 41). The row is now split into two halves of ABBAABBA units with a dummy at each end, on either side of an n-tap column on the centre line, 0.5 um from each half and joined to the ring at both ends. Each half is a common centroid of its own, so the pair stays one. The farthest pair diffusion now lies 8.0 um from an n-tap (measured on the GDS).

## 3 Checks

`signoff run signoff/menta_core.toml --only drc,lvs,pex` passes with both changes and those of note 86. The missing-contact fault (tests/faults/missing_contact.patch) was regenerated against the new script and applies with no offset or fuzz. Applied to a copy, `make gds` and `signoff extract signoff/menta_core.toml menta_gm` fail LVS (port outp lacks one nfet_01v8 source/drain). The shrunken-pair fault still applies cleanly, and with it the copy draws, matches the schematic in `signoff extract` and passes `signoff run signoff/menta_core.toml --only drc`.

The table below gives the transconductor's figures on the extracted cell after notes 86 and 87 (`signoff sim signoff/menta.toml BENCH --samples 0`, gm_psrr with 10 samples).

| Figure | Limit | Corner | Before (note 48) | Now |
|---|---|---|---|---|
| gm_op.tau_ms | at least 10 | ss_cold, ff_hot | 46.4, 48.5 | 46.4, 48.5 |
| gm_op.phase_deg | at most 0.2 | ss_cold, ff_hot | 0.129, 0.155 | 0.129, 0.155 |
| gm_op.cout_ff | at most 20 | ss_cold, ff_hot | 12.53, 12.64 | 12.59, 12.68 |
| gm_op.vds_margin_min_mv | at least 50 | ss_cold, ff_hot | 143, 85 | 143.1, 85.0 |
| gm_op at 1.62 V, tau_ms and phase_deg | at least 10, at most 0.2 | ff_hot | 33.3, 0.157 | 33.3, 0.158 |
| gm_noise.vn_nv | at most 15 | ss_hot, ff_hot | 13.91, 12.32 | 13.91, 12.33 |
| gm_psrr.psrr_db, 10 samples | at least 75 | ss_cold | 88.1 at worst (CI of commit be6d8fd) | 92.0 to 116.3 |
