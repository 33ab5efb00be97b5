* ---------------------------------------------------------------------------
* static_controls.spice      held control lines through kit buffers
* ---------------------------------------------------------------------------
* The deck sets the levels of gen, grst, gph1 and gph2.

vclk   vclk  0  {vdd}
xben   gen   0  0  vclk  vclk  en    sky130_fd_sc_hd__clkbuf_2
xbrst  grst  0  0  vclk  vclk  rst   sky130_fd_sc_hd__clkbuf_2
xbph1  gph1  0  0  vclk  vclk  phi1  sky130_fd_sc_hd__clkbuf_2
xbph2  gph2  0  0  vclk  vclk  phi2  sky130_fd_sc_hd__clkbuf_2
