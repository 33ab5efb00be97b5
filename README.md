# MENTA

MENTA is the readout of a thermal-diffusivity temperature sensor in SKY130,
designed at transistor level. A CMOS driver switches an electrothermal filter
(ETF) at 85 kHz. A folded-cascode transconductor, a demodulating chopper, a
gm-C integrator with switched-capacitor common-mode feedback and a StrongARM
comparator form a first-order phase-domain sigma-delta modulator. Its bit
density mu gives the ETF phase as 45 + 67.5 mu degrees, which follows the die
temperature with about 0.23 degree per kelvin at 27 C.

## 1 Block Diagram

```
            vdd_ext --2 ohm--1 nH--+-------------------- vdd (readout and driver)
                                   |
 drive -->[driver]--heat--> ETF heater (bench model)
                          ETF thermopile (5 kohm) --tp/tn--> [gm]==> [chopper]==> [cint]
                                                               ^           ^   rst    |
                                            [bias]--vb*, vcmi--+   ck/ckb  |   [cmfb]-+--> vcmfb to gm
                                                                           |          |
                         ref_lo, ref_hi --> [refsel] <------- bit --- [comparator] <--+ strobe
```

The reference for a phase phi_ref is the drive delayed by phi_ref + 90
degrees, so the current into the integrator averages to
(2/pi) Gm A sin(phi_etf - phi_ref). The bit selects the 45 degree reference
(ref_lo) when it is 0 and the 112.5 degree reference (ref_hi) when it is 1.
Offset and flicker noise of the transconductor are chopped, because the
chopper sits directly ahead of the integrating capacitor.

## 2 Results

The table below holds the specification's rows as run by
`signoff run signoff/menta.toml` in a fresh clone of commit 13f9483 through
.ci/run, at the four corners of menta.limits.toml: tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).
In that run the transconductor, the chopper and the integrating capacitor
are their extracted layouts and the other blocks are schematics (column
"extracted"). The column "schematic" comes from `signoff sim
signoff/menta.toml BENCH --schematic` at the same corners, with every block
as its schematic (doc/notes/48); the whole-circuit benches were not run that
way on this design. Each figure names its bench and the corner or sample of
the worst value.

| Row | Limit | Schematic | Extracted | Bench, where |
|---|---|---|---|---|
| loop_error_typical | at most 1.2 deg | not run | 0.20 deg | loop, tt |
| loop_error | at most 2.0 deg | not run | 0.27 deg | loop, ss_cold |
| loop_error_mismatch | at most 2.0 deg | not run | 0.27 deg | loop, tt sample 3 of 3 |
| readout_power | at most 0.4 mW | not run | 0.284 mW | loop, tt |
| gm_noise | at most 15 nV/rtHz | 13.9 nV/rtHz | 13.9 nV/rtHz (.noise estimate) | gm_noise, ss_hot |
| gm_psrr | at least 75 dB | not run | 86.1 dB | gm_psrr, ss_cold sample 5 of 10 |
| cmfb_stability | at least 60 deg | 66.3 deg | 79.0 deg | cmfb, ss_cold |
| bias_startup | at most 20 us | not run | 0 us | startup, every corner |
| model_agreement, precise_error, precise_resolution, fast_resolution | | not built | not built | model |
| decimator_bench, decimator_reset, flow_* | | not built | not built | decimator, flow |

The signed loop error on the extracted core is +0.20, +0.27, +0.15 and
+0.15 degree at tt, ss_cold, ss_hot and ff_hot, a spread of 0.12 degree,
inside the stretch goal of 0.2. The cmfb bench folds its phase margin into
one turn (doc/notes/62), which an earlier run had read as 438 degrees at
ss_cold.

The design review adds its own rows, listed below from the same run.

| Row | Limit | Schematic | Extracted | Bench, where |
|---|---|---|---|---|
| known_answer_density (R3) | 0.4422 to 0.4578 | not run | 0.4533 | known_answer, tt |
| loop_error_mismatch_hot (L1) | at most 1.0 deg | not run | 0.21 deg | loop, ss_hot sample 3 of 3 |
| loop_start_steps (R4) | at most 1 step | not run | 0.31 | loop, ss_hot |
| loop_start_cm (R4) | within 10 mV | not run | 11.9 mV, missed | loop, ff_hot |
| leak_tau (R1) | at least 10 ms | not run | 3.31 ms, missed | leak, ff_hot |
| gm_tau (R5) | at least 10 ms | 45.9 ms | 46.4 ms | gm_op, ss_cold |
| gm_delay | at most 0.2 deg | 0.144 deg | 0.155 deg | gm_op, ff_hot |
| gm_tau_low_supply (L3) | at least 10 ms | 33.6 ms | 33.3 ms | gm_op, ff_hot at 1.62 V |
| gm_delay_low_supply (L3) | at most 0.2 deg | 0.147 deg | 0.157 deg | gm_op, ff_hot at 1.62 V |
| gm_output_capacitance (R1) | at most 20 fF | 11.4 fF | 13.7 fF | gm_op, ss_hot |
| gm_headroom (R2, R5) | at least 50 mV | 86 mV | 85 mV | gm_op, ff_hot |
| boost_stability (L2) | at least 45 deg | 51.6 deg | 48.9 deg | boost, ss_cold |
| comparator_kickback (R7) | at most 0.15 fC | 0.0002 fC | 0.0002 fC | kickback, ss_cold |
| comparator_offset_3sigma (L1) | within 2 mV | not run | -1.51 to 1.50 mV | comparator_offset, tt, 30 samples |
| refsel_delay_lo, refsel_delay_hi (R10) | at most 3 ns | not run | 0.54 ns, 0.51 ns | refsel, ss_cold |

The schematic column of the transconductor rows comes from `signoff sim
signoff/menta.toml gm_op boost gm_noise --schematic` on the present
transconductor (doc/notes/48, section 6).

The drawn core's own rows are judged by `signoff run signoff/menta_core.toml`
on the extracted cells: core_gm_tau 46.4 ms (at least 10, ss_cold),
core_chopper_charge 0.001 fC (at most 0.15, tt) and core_cint_cap 17.83
to 22.64 pF (17 to 23 pF, ff_hot and the ss corners), with zero DRC errors,
an LVS match for all three cells and the planted missing contact caught.

The phase of the bench ETF follows s sqrt(pi f / D) with D proportional to
T^-1.8, so it grows as T^0.9: 60.1, 75.4 and 97.3 degrees at -40, 27 and
125 C (menta/etf.py), about 0.23 degree per kelvin at 27 C. The loop's sine
law bends the reading, which is 45 + 67.5 sin(phi - 45) / (sin(phi - 45) +
sin(112.5 - phi)) for an ETF phase phi. The reading is listed below for the
ideal loop on a sinusoidal EMF; the transistor error above is taken against
that ideal loop, so the bend is not part of it.

| ETF phase (deg) | 50 | 60 | 70 | 75.4 | 80 | 90 | 97.2 | 105 |
|---|---|---|---|---|---|---|---|---|
| ideal reading (deg) | 51.0 | 61.6 | 71.0 | 75.8 | 79.9 | 88.8 | 95.6 | 103.7 |

![Loop bench at tt](doc/img/loop_tt.png)

The plot shows the integrator over four measured periods and the running
density over the 128 measured periods of the loop bench at tt, with the
extracted core, from the loop.dat of the CI run above (`python3 -m
menta.plots`).

## 3 Set-up

MENTA needs the sky130A PDK under `PDK_ROOT`, ngspice 45 and `signoff`, the
project's sign-off command. The last line that `signoff run` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending, which is printed by CI.

Two commands do the whole set-up on a fresh machine:

```
make         # Python environment, ETF view, whole-circuit loop at the typical corner
make test    # pytest, then signoff run on every configuration in signoff/
```

`make` ends with `signoff sim` of the loop bench, which prints the loop's
figures and exits non-zero while one of that bench's rows is open. Until the
real-number model exists, model_agreement is such a row.

The Python packages named by the specification (numpy, scipy, gdstk and
pytest) are all served by the package registry and are installed into
build/venv from requirements.txt.

## 4 Blocks

Each block is one hand-written SPICE subcircuit in ip/. The leaf blocks are
the cells of signoff/menta.toml, and menta_readout only connects them.

The readout's own pins are listed below. Clocks are logic levels from 0 to
vdd, with phases in degrees of the 85 kHz drive period (drive rising at 0).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the heater through the package |
| en | input | enables bias and heater driver, active high |
| rst | input | ties the integrator plates to vcmo and precharges the CMFB, active high, released at the second strobe |
| drive | input | 85 kHz heater clock, high from 0 to 180 degrees |
| ref_lo | input | 45 degree reference, high from 135 to 315 degrees |
| ref_hi | input | 112.5 degree reference, high from 202.5 to 22.5 degrees |
| strobe | input | comparator clock, high from 258.75 to 303.75 degrees |
| phi1, phi2 | input | CMFB clocks, phi2 high from 67.5 to 247.5 degrees, phi1 its complement with 20 ns gaps |
| tp, tn | analog | thermopile, tn is held at vcmi |
| heat | output | heater drive |
| bit | output | modulator output, 1 selects ref_hi for the next period |

The leaf blocks and their ports are listed below.

| Block | Ports | Function |
|---|---|---|
| menta_bias | vdd vss en vbp vbpc vbnc vbn vcmi vcmo | beta-multiplier on res_high_po with start-up, cascode biases, vcmi near 0.4 V, vcmo = vdd/2 |
| menta_driver | vdd vss en in heat | tapered CMOS inverter chain for the 1.6 kohm heater |
| menta_gm | vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmfb | folded cascode with a pfet_01v8_lvt pair and gain-boosted NMOS and PMOS cascodes, drawn |
| menta_chopper | vdd vss inp inn outp outn ck ckb rst vcmo | four transmission gates, the reset switches to vcmo and their inverter, drawn |
| menta_cint | p n | 20 pF cap_mim_m3_1 in two anti-parallel halves, drawn |
| menta_cmfb | vdd vss outp outn vcmo vbn phi1 phi2 rst vcmfb | switched-capacitor common-mode feedback onto part of the folding sinks |
| menta_comparator | vdd vss inp inn clk q qb | static preamplifier, StrongARM latch and SR latch |
| menta_refsel | vdd vss ref_lo ref_hi bit ck ckb | kit standard cells, selects the chopper clock |
| menta_readout | vdd vss en rst drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit | top level, connects the blocks |

## 5 Drawn Core

The transconductor, the chopper and the integrating capacitor are drawn by
one gdstk script each in layout/, which reads every device's model, size and
finger count from the cell's netlist in ip/, so the drawing cannot drift from
the schematic. layout/sky130.py holds the layer numbers, the MOS finger row
and the tap ring that the scripts share. `make core-gds` draws the three
cells into build/gds/ and runs DRC (the kit's KLayout deck and Magic's full
rules), LVS (Magic and netgen) and the extraction through
`signoff run signoff/menta_core.toml`. signoff/menta.toml simulates the same
extracted netlists in every bench.

The matching of each cell is listed below, with its area from that run.

| Cell | Area | Matching |
|---|---|---|
| menta_gm | 44326 um2 | input pair in 16 fingers each, ABBA common centroid with dummies, in its own n-well tied to the tail; sinks with their CMFB share and PMOS loads interdigitated with dummies; cascodes and boost devices mirrored about the centre line, each PMOS cascode in its own n-well tied to its load node beside its NMOS cascode |
| menta_chopper | 125 um2 | straight and crossed switch columns mirrored, so that both plates and both transconductor nodes see equal wiring |
| menta_cint | 29309 um2 | 16 MIM units of 1.25 pF in an ABBA/BAAB common centroid of the two anti-parallel halves, inside a ring of 20 shorted dummy units |

![menta_gm](doc/img/menta_gm.png)

![menta_chopper](doc/img/menta_chopper.png)

![menta_cint](doc/img/menta_cint.png)

The views are made by `make views` (layout/views.py) from the drawn GDS.

## 6 Make Targets

The targets below run one bench at one corner (CORNER=tt by default) or build
a generated view.

| Target | Result |
|---|---|
| `make` | Python environment, ETF view and the loop bench at the typical corner |
| `make etf` | build/etf/menta_etf.spice from menta/etf.py |
| `make sizing` | gm/ID tables, sizes written into ip/menta_gm.spice and ip/menta_bias.spice, VDS - VDSsat of every transconductor device at ss_cold and ff_hot (bench gm_op, which fails while one of its rows is missed) |
| `make gds` | the three drawn cells in build/gds/ |
| `make core-gds` | the drawn cells, then DRC, LVS and extraction in signoff/menta_core.toml |
| `make views` | doc/img/ views of the drawn cells |
| `make loop` | whole-circuit loop bench, error, power and step |
| `make known-answer` | loop on a 75 degree sinusoid |
| `make leak` | integrator leak time constant |
| `make offset` | comparator offset, 30 mismatch samples at tt |
| `make crossed` | each block's shortest bench at the crossed corners of benches/crossed.toml, outside CI |
| `make test` | pytest, then signoff on every configuration |

## 7 Open Items

Rows not met yet and parts not built yet are listed in signoff/pending with
their reasons. The largest open item in the circuit is the integrator leak
(leak_tau, 3.3 to 3.9 ms against 10 ms). The gain-boosted PMOS cascodes
brought the capacitance that the chopper swaps at the transconductor outputs
from 60 to 80 fF per node down to 10.6 to 13.6 fF extracted (doc/notes/21,
47 and 48). What is left comes from the chopper's own nodes and the CMFB
refresh capacitors, which together would still hold tau near 8.6 ms with no
transconductor capacitance at all. The loop with 1 mV more DC in the EMF
moves the reading by -0.08 degree at ss_hot and -0.13 degree at ff_hot
(R1 allows 0.1), from a run before the PMOS boost was sized for the
crossings. The crossed corners are in doc/crossed_corners.md, and every
crossing meets every row.

CI took 1,804 s on eight cores in a fresh clone of commit 62433c9, 4 s over
the 30 minutes that the plan aims at, and 2,420 s on commit aa38c96. Eleven
whole-circuit runs of the extracted core (four corners, three mismatch
samples at tt, three at ss_hot and the known answer) each take 744 to
1,130 s of CPU, so they fill eight cores twice (doc/notes/01).
