# 51 Gate stubs of the two lines in one channel

The first chopper floorplan had a single gate channel between the nfet and the pfet line, with the nfet gate stubs rising to their met2 tracks from below and the pfet stubs falling to theirs from above. Where an nfet reset gate (rst) and a pfet reset gate (rstb) sat at almost the same x, the two met1 stubs ended 0.10 um apart, and both decks reported met1 spacing (m1.2, 0.14 um).

A 0.2 um gap between the nfet tracks and the pfet tracks fixed it. The final floorplan no longer shares a gate channel (note 53), and each line's gates run outwards to a channel of their own.
