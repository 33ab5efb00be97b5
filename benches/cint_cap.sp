* MENTA integrating capacitor bench
* ---------------------------------------------------------------------------
* cint_cap.sp      plate-to-plate and plate-to-substrate capacitance
* ---------------------------------------------------------------------------
* Each copy of the capacitor has one plate driven and the other held at AC
* ground. The current into the held plate gives the capacitance between the
* plates, and the rest of the driven current is that plate's load to the
* substrate (node 0).

.include ../ip/menta_cint.spice

* p driven
xdrive_p  p1  n1  menta_cint
vp1       p1  0   dc 0.9  ac 1
vn1       n1  0   dc 0.9

* n driven
xdrive_n  p2  n2  menta_cint
vp2       p2  0   dc 0.9
vn2       n2  0   dc 0.9  ac 1

.control
let frequency = 85e3
ac lin 1 $&frequency $&frequency
let omega = 2*pi*frequency

* a source delivering current reads negative
let cpn_p     = imag(i(vn1))/omega
let plate_p   = -imag(i(vp1))/omega - cpn_p
let plate_n   = -imag(i(vn2))/omega - imag(i(vp2))/omega

let cap_pf        = real(cpn_p)*1e12
let plate_p_ff    = real(plate_p)*1e15
let plate_n_ff    = real(plate_n)*1e15
let plate_diff_ff = plate_p_ff - plate_n_ff
print cap_pf plate_p_ff plate_n_ff plate_diff_ff
.endc
.end
