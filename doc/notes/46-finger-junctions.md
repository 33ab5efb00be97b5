# 46 Junctions of drawn fingers

The width writer gave every device ad = as = 0.29 w and pd = ps = 2 (w + 0.29 nf), the junctions of fingers that each have a strip of their own on both sides (note 31). The drawn fingers share each 0.28 um strip with the next finger, so with nf = 16 that figure doubled the drain junction of the input pair, which loads the folding node. For nf above 1 the writer now gives each finger half of a strip on either side: ad = as = 0.14 w and pd = ps = w + 0.28 nf. A single finger keeps its two 0.29 um end strips. Magic's extraction of the drawn pair gives 8.337 um2 per finger of 59.55 um, which is 0.14 w.

The tail is now written with nf = 16 fingers of one vbp unit and the sinks with nf = 7 and 3 fingers of one vbn unit, where they were m = 16, 7 and 3 copies. The gm/ID tags now carry the whole current of the line (80, 35 and 15 uA), and the writer gives the same finger widths as before (15.59 and 8.53 um).
