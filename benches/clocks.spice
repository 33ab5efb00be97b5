* ---------------------------------------------------------------------------
* clocks.spice      bench clocks through kit clock buffers
* ---------------------------------------------------------------------------
* Phases in degrees of the drive period, drive rising at 0. The buffers run
* from their own supply so that their current is not counted as readout power.
* The deck sets the level of gchop.

.param tper   = {1/85k}
.param tedge  = 1n
.param tgap   = 20n
.param tstrb1 = {(1 + 258.75/360)*tper}

vclk   vclk 0 {vdd}

* generators
vgdrv  gdrv 0 pulse(0 {vdd} 0                     {tedge} {tedge} {tper/2-tedge}        {tper})
vglo   glo  0 pulse(0 {vdd} {tper*135/360}        {tedge} {tedge} {tper/2-tedge}        {tper})
vghi   ghi  0 pulse(0 {vdd} {tper*202.5/360}      {tedge} {tedge} {tper/2-tedge}        {tper})
vgstb  gstb 0 pulse(0 {vdd} {tper*258.75/360}     {tedge} {tedge} {tper*45/360-tedge}   {tper})
vgph2  gph2 0 pulse(0 {vdd} {tper*67.5/360}       {tedge} {tedge} {tper/2-tedge}        {tper})
vgph1  gph1 0 pulse(0 {vdd} {tper*247.5/360+tgap} {tedge} {tedge} {tper/2-2*tgap-tedge} {tper})
vgrst  grst 0 pwl(0 {vdd} {tstrb1} {vdd} {tstrb1+tedge} 0)
vgen   gen  0 {vdd}

* buffers
xbdrv  gdrv 0 0 vclk vclk drive  sky130_fd_sc_hd__clkbuf_2
xblo   glo  0 0 vclk vclk ref_lo sky130_fd_sc_hd__clkbuf_2
xbhi   ghi  0 0 vclk vclk ref_hi sky130_fd_sc_hd__clkbuf_2
xbstb  gstb 0 0 vclk vclk strobe sky130_fd_sc_hd__clkbuf_2
xbph1  gph1 0 0 vclk vclk phi1   sky130_fd_sc_hd__clkbuf_2
xbph2  gph2 0 0 vclk vclk phi2   sky130_fd_sc_hd__clkbuf_2
xbrst  grst 0 0 vclk vclk rst    sky130_fd_sc_hd__clkbuf_2
xben   gen  0 0 vclk vclk en     sky130_fd_sc_hd__clkbuf_2
xbchop gchop 0 0 vclk vclk chop  sky130_fd_sc_hd__clkbuf_2

* supply shared by the driver and the readout
vext   vext 0 {vdd}
rsup   vext vsup 2
lsup   vsup vdd  1n
