* MENTA chopper switch resistance over the output window
* ---------------------------------------------------------------------------
* chopper_switch.sp      on-resistance of each chopper switch
* ---------------------------------------------------------------------------
* Both sides of every switch follow the swept level with 1 mV across each
* switch, and one group of switches is on at a time with its gate at vdd.
* The level runs from 0.4 V below to 0.35 V above vdd/2, which holds the
* transconductor's output window of 0.45 to 1.12 V at ss_cold.

.param drop = 1m
.csparam supply = {vdd}
.csparam drop = {drop}

* ---------------------------------------------------------------------------
* Supplies, gates and terminals
* ---------------------------------------------------------------------------
vsupply   vdd   0     {vdd}
vck       ck    0     {vdd}
vckb      ckb   0     0
vrst      rst   0     0
vmid      mid   0     {vdd/2}
vlevel    inp   mid   0
vinn      inn   inp   0
vcommon   vcmo  inp   0
vplate_p  outp  inp   {drop}
vplate_n  outn  inp   {drop}

xdut      vdd 0 inp inn outp outn ck ckb rst vcmo  menta_chopper

.control
set num_threads = 1

* straight switches
dc vlevel -0.4 0.35 5m
let level = v(inp)
let ron_straight_p_kohm = vecmax(drop/abs(i(vplate_p)))/1e3
let ron_straight_n_kohm = vecmax(drop/abs(i(vplate_n)))/1e3
let level_lo = vecmin(level)
let level_hi = vecmax(level)
print level_lo level_hi ron_straight_p_kohm ron_straight_n_kohm

* crossed switches
alter vck dc = 0
alter vckb dc = $&supply
dc vlevel -0.4 0.35 5m
let ron_crossed_p_kohm = vecmax(drop/abs(i(vplate_n)))/1e3
let ron_crossed_n_kohm = vecmax(drop/abs(i(vplate_p)))/1e3
print ron_crossed_p_kohm ron_crossed_n_kohm

* Reset, over the window and at vdd/2. The clock switches see no voltage,
* because one pair of them is on in either clock state, and vcmo sits 1 mV
* below the plates.
alter vckb dc = 0
alter vrst dc = $&supply
alter vplate_p dc = 0
alter vplate_n dc = 0
alter vcommon dc = -$&drop
dc vlevel -0.4 0.35 5m
let ron_reset_p_kohm = vecmax(drop/abs(i(vplate_p)))/1e3
let ron_reset_n_kohm = vecmax(drop/abs(i(vplate_n)))/1e3
print ron_reset_p_kohm ron_reset_n_kohm
dc vlevel 0 0 1
let ron_reset_mid_kohm = drop/abs(i(vplate_p))/1e3
print ron_reset_mid_kohm
.endc
.end
