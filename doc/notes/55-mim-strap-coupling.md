# 55 Top-plate strap and plate-to-plate wiring capacitance

The first drawing of menta_cint covered each capm with met4 (capm less 0.2 um on each side) over a full via3 array, as the kit's MIM generator does at full contact coverage. `signoff extract` then reported 945.5 fF of wiring capacitance from p to n, in parallel with the 20 pF of the units, and 130.2 fF from each plate to the substrate.

Magic keeps capm on a plane of its own and does not let it shield met4 from met3. The top-plate strap of every unit therefore counts as a met4-over-met3 overlap onto its own bottom plate, which belongs to the other net, at 84 aF/um2 plus the fringe of its edges. In silicon the top plate lies between the two and carries the potential of the strap, so most of that capacitance is not there, but the loop benches simulate the extracted netlist.

The strap was narrowed to 1.2 um over two columns of via3 through the centre of the unit, running towards the unit's bus. The table below gives the extracted wiring capacitance of both drawings (Magic, `signoff extract build/scratch/cint/core.toml menta_cint`).

| Top-plate strap | p to n | p to substrate | n to substrate |
|---|---|---|---|
| capm less 0.2 um, full via3 array | 945.5 fF | 130.2 fF | 130.2 fF |
| 1.2 um through the centre | 167.7 fF | 130.2 fF | 130.2 fF |

The contact resistance of the narrow strap is of no consequence, because the capacitor's reactance at 85 kHz is about 94 kohm.
