* ---------------------------------------------------------------------------
* menta_cint.spice      20 pF floating integrating capacitor
* ---------------------------------------------------------------------------

.subckt menta_cint p n

* ---------------------------------------------------------------------------
* Half with its top plate on p
* ---------------------------------------------------------------------------
* Sixteen separate unit instances, so that each unit takes its own mismatch
* draw as in the drawn array. A unit of 24.85 um square is 1.250 pF at tt,
* because the kit adds 0.15 um to each side. layout/menta_cint.py reads the
* size and the two halves from this file, and places them in a common
* centroid inside a ring of shorted dummies. Plate and wire loads come from
* the extracted layout.
xunit_p1  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ 1.25 pF unit, 16 make 20 pF
xunit_p2  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p3  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p4  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p5  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p6  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p7  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_p8  p  n  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell

* ---------------------------------------------------------------------------
* Half with its top plate on n
* ---------------------------------------------------------------------------
xunit_n1  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n2  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n3  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n4  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n5  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n6  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n7  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell
xunit_n8  n  p  sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  $ unit cell

.ends menta_cint
