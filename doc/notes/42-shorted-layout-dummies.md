# 42 Dummy fingers and LVS

LVS of the first menta_gm layout found 8 pfet_01v8_lvt devices where the schematic has 5. The dummies at the ends of the tail cascode and PMOS cascode rows had their gates on vdd and both strips on tail_source or on a load node, so they were off devices between two terminals of one net, which netgen keeps. Each dummy now has its gate on the net of its own strips. With every terminal but the body on one net, netgen drops it, and the cell matches. The PMOS cascode dummies sit on the load nodes rather than on the outputs, so that they add nothing to the output capacitance.
