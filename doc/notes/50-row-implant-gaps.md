# 50 Implant gaps between neighbouring rows

The first chopper drawing placed its finger rows 0.5 um apart, diffusion to diffusion. Each row from `mos_row` carries its own nsdm or psdm (0.125 um beyond the diffusion) and lvtn (0.18 um beyond), so the gaps between rows left 0.25 um of implant spacing and 0.14 um of lvtn spacing. The KLayout deck reported nsdm.1, psdm.1 and lvtn.2 (0.38 um each) between every pair of low-threshold rows.

Rows of one model are now 0.3 um apart (difftap.3 needs 0.27 um), and the script fills the gap between them with the row's implant and lvtn, so the layers merge. Rows of different threshold are kept 1.0 um apart, which clears lvtn.3b (0.415 um from a standard gate to lvtn) and leaves their implants over 0.38 um apart.
