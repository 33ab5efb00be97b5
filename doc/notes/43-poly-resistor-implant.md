# 43 Zero resistor marker width

The res_high_po resistors of the boost compensation were first drawn with the rpm marker 0.2 um around their poly, 0.75 um wide across the 0.35 um body. The kit's KLayout deck requires 1.27 um (rpm.1a). The marker is now 1.28 um wide, centred on the body, and 0.2 um beyond the contact heads along it. Magic extracts each resistor as sky130_fd_pr__res_high_po_0p35 with l = 20, and LVS matches it with the res_high_po of the schematic.
