# Design Notes

Each note records one design failure met on the way, with its cause and fix. The figures in them come from ngspice runs of the named benches (`signoff sim`, or scratch decks where a note says so). From note 35 on, a note that gives simulated figures says whether they come from the schematic or from the extracted layout of a drawn cell; notes up to 34 predate the layout and are schematic throughout. From note 70 on, figures of the model bench come from the real-number model with parameters from block simulations of the extracted core.
