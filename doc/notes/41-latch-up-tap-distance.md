# 41 Tap distance in the transconductor

The first layout of menta_gm had taps only in the ring around each region, and Magic's full rules reported 60 violations of LU.3 (p-diffusion more than 15 um from an n-tap) and 14 of LU.2 (n-diffusion more than 15 um from a p-tap). The rows in the middle of each region were too far from the ring, and three rows were too tall for any tap above and below them to reach their middle: the tail (fingers of 31.18 um), the tail cascode (24.8 um) and the centre of the input pair, whose ring left 15.07 um to its middle strip.

A tap strip is now drawn across each region between every pair of rows and joined to the ring at both ends. The tail is drawn as 16 fingers of one vbp unit (15.59 um) and the tail cascode as 8 fingers of 12.4 um, and the ring of the pair is drawn 1 um from its row on the left and right. Both decks then report zero errors.
