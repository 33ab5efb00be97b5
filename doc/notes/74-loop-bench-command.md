# 74 Loop bench as a command

The loop bench runs the real-number model on its own EMF record, with block parameters from decks simulated at the same corner and sample. As a deck with a post script, the post ran those decks with the corner header that $SIGNOFF_HEADER names, but for a deck bench that file is not written (the header is placed inside run.sp), so every block deck stopped at its first line with "Could not find include file .../header.spice". The block decks also use kit cells that the loop deck does not instantiate.

The loop bench is now the command `python3 -m menta.loop_bench` with the cells of the readout and its clock buffers in `cell`. It writes loop_run.sp from benches/loop.sp with the header and the cell netlist in place of the deck's own cell files (menta_readout.spice, which only connects the cells, stays included), runs ngspice on one thread, and then hands the record to menta/loop_post.py, which measures it, runs the block decks and the model, and prints model_gap_deg and step_formula_gap_pct. The block decks now take their held controls and clocks from sky130_fd_sc_hd__clkbuf_2, the buffer of the loop's own clock tree. The known-answer bench stays a deck, because its sinusoidal EMF has no corner parameters to check, and its post leaves the model out (--no-model).
