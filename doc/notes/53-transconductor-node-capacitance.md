# 53 Capacitance of the transconductor-side nodes

The capacitance on inp and inn is swapped between the plates at every reference edge and leaks the integrator, so it must stay small and equal (20 fF per node with the transconductor's own). The first chopper drawing (note 52) routed inp, inn, outp and outn in source/drain channels on the outer sides of the nfet and pfet lines and joined them with met3 straps across the cell. Magic gave inp and inn 9.3 and 9.6 fF of wiring alone.

Placing one source/drain channel between the two lines, with every nfet strip running straight up to the pfet strip of the same net, removed the straps (3.5 fF per node). Pairing the switches that share a transconductor node, so that inp and inn each take the shared middle strip of one nfet and one pfet row and the plates take the outer strips, brought the wiring to 1.6 fF and halved the diffusion on these nodes.

The total capacitance of each node was taken from a scratch AC deck at 1 MHz on the extracted drawing 3, with the clocks held in one state and the plates and the other node held at vcmo. It includes the junctions, overlaps and the channels of the two switches that are on.

| Corner | inp (fF) | inn (fF) | of which wiring (fF) |
|---|---|---|---|
| tt | 7.56 | 7.55 | 1.58, 1.57 |
| ss_cold | 6.59 (5.00 with ck low) | 4.99 (6.58 with ck low) | 1.58, 1.57 |
| ss_hot | 7.86 | 7.85 | 1.58, 1.57 |
| ff_hot | 7.53 | 7.52 | 1.58, 1.57 |

At ss_cold the figure depends on the clock state, because an on switch with no voltage across it splits its channel charge between source and drain by which terminal the model takes as source, and that choice flips with the state. The sum of the two nodes is the same in both states.
