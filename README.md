# MENTA

MENTA is the readout of a thermal-diffusivity temperature sensor in SKY130,
designed at transistor level. A CMOS driver switches an electrothermal filter
(ETF) at 85 kHz. A folded-cascode transconductor, a demodulating chopper, a
gm-C integrator with switched-capacitor common-mode feedback and a StrongARM
comparator form a first-order phase-domain sigma-delta modulator, whose bit
density mu gives the ETF phase as 45 + 67.5 mu degrees. A sinc-squared
decimator in SystemVerilog turns the bitstream into a 25-bit count at an
oversampling ratio of 64 or 4096, and menta_temperature turns each count into
a temperature in Celsius with a wafer-level trim. The phase follows the die
temperature with about 0.23 degree per kelvin at 27 C.

The datasheet is doc/datasheet.md. It holds the block diagram, the pins,
the operating conditions, every electrical figure with the run that made it,
the transfer curve and sine non-linearity, the resolution and the drawn
cells.

## 1 Results

The specification's binding rows are listed below as run by `signoff run
signoff/menta.toml` in CI on a fresh clone of commit 7234aa1, at the four
corners tt, ss_cold, ss_hot and ff_hot. The transistor figures come from
ngspice with the drawn transconductor, chopper and integrating capacitor
extracted and the other blocks as schematics. The model figures come from the
real-number model with parameters from block simulations of the same netlists
at the same corner. Section 4 of the datasheet lists every row with its
conditions.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| loop_error_typical | at most 1.2 deg | 0.19 deg | tt | transistors |
| loop_error | at most 2.0 deg | 0.25 deg | ss_cold | transistors |
| loop_error_mismatch | at most 2.0 deg | 0.24 deg | tt, sample 1 of 3 | transistors |
| precise_error | at most 1.5 deg | 0.21 deg | ss_cold | model |
| precise_resolution | at most 0.2 deg | 0.123 deg | ss_hot | model |
| fast_resolution (stretch) | at most 1.5 deg | 0.82 deg | ss_hot | model |
| model_agreement | at most 0.6 deg | 0.029 deg | ss_hot | model and transistors |
| gm_noise | at most 15 nV/rtHz | 13.9 nV/rtHz (.noise estimate) | ss_hot | transistors |
| gm_psrr | at least 75 dB | 86.9 dB | ff_hot, sample 3 of 10 | transistors |
| readout_power | at most 0.4 mW | 0.285 mW | tt | transistors |
| cmfb_stability | at least 60 deg | 77.4 deg | ss_cold | transistors |
| bias_startup | at most 20 us | 0.45 us | ss_cold | transistors |
| decimator_bench, decimator_reset | 0 | 0 failures in 129 valid counts, 0 unknown outputs in 33,658 samples | | RTL in Icarus |
| flow_violations | 0 | 0 | | stock sky130_fd_sc_hd flow of menta_logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 1.005 ns, 0.181 ns | | stock flow, 5% derate |

The signed loop error is +0.19, +0.25, +0.17 and +0.14 degree at tt,
ss_cold, ss_hot and ff_hot, a spread of 0.11 degree, inside the stretch goal
of 0.2. The readout takes 0.285 mW at tt and at most 0.531 mW, at ff_hot.
The start-up figure is the worse of two cases, the enable rising with the
supply and the enable raised by a logic pin after it. The five planted
faults are caught: a missing start-up device in menta_bias (bias_startup,
caught at tt, ss_cold and ss_hot), an input pair of menta_gm whose width lost
two decimal places (precise_resolution), a missing contact in the drawn
transconductor (its LVS in signoff/menta_core.toml), a first comb stage
of the decimator that a change of osr_sel does not clear (decimator_bench)
and a segment of menta_temperature's table taken one bit place too low
(temperature_law_fine).
The drawn core's own configuration, signoff/menta_core.toml, signs off
(SIGNOFF PASS). The design review's own rows (headroom of every block, the
stability of each feedback loop, offsets, kickback, delays and the start of
the measurement) are met at their corners, except leak_tau (section 6).

In precise mode the decimator chops the readout (datasheet section 6.1).
The model bench puts the offset share of a chopped precise reading, the
largest distance of the four cases with both offsets at 3 sigma from the
zero-offset reading, at 0.005 to 0.017 degree over the corners (row
chopped_offset_share, at most 0.1), where the same distance unchopped is 0.14
to 0.50 degree. Fast mode runs unchopped, because at N = 64 chopping raises
the rms by more than it removes. On transistors, the loop bench at ff_hot
gives the signed errors below in both states, with and without 2 mV more DC
in the EMF, from the same CI run.

| EMF | Straight (chop 0) | Inverted (chop 1) | Mean of both |
|---|---|---|---|
| nominal | +0.144 deg | +0.195 deg | +0.169 deg |
| 2 mV more DC | -0.100 deg | +0.398 deg | +0.149 deg |
| shift | -0.243 deg | +0.203 deg | -0.020 deg |

The mean of both states moves by -0.020 degree, inside the 0.05 of the goal
chopped_dc_shift_deg, where the straight state alone moves by -0.243. The model
reads the inverted record within 0.003 degree (row model_agreement_inverted).

menta_temperature turns each count into a temperature by a table of 42
straight-line segments of the inverted law, generated by menta/law.py
(datasheet section 9.2). Its bench matches the numpy model of the same fixed
point bit for bit on 6,792 counts (row temperature_bench), and the law's
error on the ideal reading of the bench ETF from -40 to 125 C is 0.0104 K at
N = 4096 and 0.0101 K at N = 64 (rows temperature_law_fine and
temperature_law_coarse, at most 0.02 and 0.05 K). With the count's own
rounding, the RTL's temperature at N = 64 lies within 0.052 K of the true
temperature. The model puts the temperature error of a chopped precise
reading at +0.82 to +1.12 K from -40 to 125 C before trim, and -0.05 to
+0.25 K after a one-point trim at 27 C, with the 3-sigma offsets moving it
by at most 0.08 K (datasheet section 6.2). That error is the readout's own
systematic part, which chopping does not remove.

![Reading against temperature](doc/img/transfer.png)

The plot shows the model's reading in precise mode from -40 to 125 C against
the bench ETF's phase (datasheet section 6).

## 2 Pins

The IP is the transistor-level readout menta_readout (ip/menta_readout.spice)
and the decimator menta_decimator (rtl/menta_decimator.sv). The readout's bit
goes to the decimator's bit_in and the decimator's chop to the readout's
chop, both on the strobe clock. The readout's pins are listed below, with
phases in degrees of the drive period.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the heater through the package |
| en | input | enables bias and heater driver, active high |
| rst | input | ties the integrator plates to vcmo and precharges the CMFB, active high, held high while en is low and released at the second strobe after en rises, at power-up and after every power-down |
| chop | input | input chop, high inverts the heater drive and the decision together, changed only at the falling edge of strobe |
| drive | input | 85 kHz heater clock, high from 0 to 180 degrees |
| ref_lo, ref_hi | input | 45 and 112.5 degree references, high from 135 and from 202.5 degrees for half a period |
| strobe | input | comparator clock, high from 258.75 to 303.75 degrees |
| phi1, phi2 | input | CMFB clocks |
| tp, tn | analog | thermopile |
| heat | output | heater drive |
| bit | output | reference select, 1 selects ref_hi, with the same density in both chop states |

The decimator's ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| strobe | input | 1 | clock, falling edge |
| rst_n | input | 1 | asynchronous reset, active low |
| osr_sel | input | 1 | N = 64 (0) or 4096 (1) |
| chop_en | input | 1 | chopping on, high in precise mode and low in fast mode |
| bit_in | input | 1 | the readout's bit |
| count | output | 25 | count c, phi = 45 + 67.5 c / F with F = N^2, or N (N - 4) with chop_en high |
| valid, ready | output | 1 | count valid, and a pulse after every output |
| chop | output | 1 | input chop for the readout, toggled every N/2 periods while chop_en is high |

A count whose window includes en low or rst high is not valid, so rst_n is
held low while rst is high.

The logic that the flow builds is menta_logic (rtl/menta_logic.sv). It holds
the decimator, with the ports above, and menta_temperature
(rtl/menta_temperature.sv), which turns every valid count into a temperature
by the law that python3 -m menta.law generates as rtl/menta_law_pkg.sv. A
conversion takes 21 strobe periods with the present table, and a change of
osr_sel or chop_en abandons it. The ports that menta_logic adds are listed
below.

| Port | Direction | Width | Function |
|---|---|---|---|
| trim | input | 10 | signed offset added after the law, 1/64 K per LSB, taken when a conversion starts |
| temperature | output | 16 | signed, 1/64 K per LSB, Celsius, held until the next conversion ends |
| temperature_valid | output | 1 | high from the end of the first conversion of a valid count, low while valid is low |

Datasheet section 2 gives the timing of each pin and port.

## 3 Set-up

MENTA needs the sky130A PDK under `PDK_ROOT`, ngspice 45, Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, and `signoff`, the project's sign-off command. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in signoff/pending,
which CI prints.

Two commands do the whole set-up on a fresh machine:

```
make         # Python environment, ETF view, drawn core, whole-circuit loop at the typical corner
make test    # pytest, and signoff run on every configuration in signoff/ beside it
```

`make` ends with `signoff sim` of the loop bench at tt, which prints the
loop's figures, the model's agreement and the step check, and exits 0 once
that bench's rows are met there. That run is one ngspice simulation of the
whole readout, and it prints nothing until it ends.

The times below come from this project's eight-core machine. `make conv` was
timed on its own (2.5 minutes, 4.4 minutes of CPU). The `make` figure is the
loop run at tt in the CI run of section 1 (1,120 to 1,200 s of ngspice with
every core busy), its model step and about a minute of set-up. `make test` is
that CI run, whose CPU time of 408 minutes gives the one-core figure.

| Command | One core | Eight cores |
|---|---|---|
| `make` | about 20 minutes | about 20 minutes, one simulation |
| `make conv MODE=precise TEMP=125` | about 4.5 minutes | 2.5 minutes |
| `make test` | about 6.8 hours | 55 minutes |

The Python packages named by the specification (numpy, scipy, gdstk and
pytest) are all served by the package registry and are installed into
build/venv from requirements.txt, with matplotlib for the plots.

## 4 Make Targets

The targets below run one bench at one corner (CORNER=tt by default), build
a view or run a longer sweep outside CI.

| Target | Result |
|---|---|
| `make` | Python environment, ETF view, drawn core and the loop bench at the typical corner |
| `make etf` | build/etf/menta_etf.spice from menta/etf.py |
| `make sizing` | gm/ID tables, sizes written into ip/menta_gm.spice and ip/menta_bias.spice, VDS - VDSsat of every transconductor device at ss_cold and ff_hot |
| `make gds` | the three drawn cells in build/gds/ |
| `make core-gds` | the drawn cells, then DRC, LVS and extraction in signoff/menta_core.toml |
| `make views` | doc/img/ views of the drawn cells |
| `make loop` | whole-circuit loop bench with its error, power, step and model agreement (at CORNER=ff_hot also the inverted state and both states with 2 mV more DC, four runs at once) |
| `make known-answer` | loop on a 75 degree sinusoid |
| `make leak` | integrator leak time constant |
| `make offset` | comparator offset, 30 mismatch samples at tt |
| `make model` | block simulations and the real-number model, precise and fast resolution |
| `make conv MODE=precise TEMP=125` | one temperature (-40 to 125 C) through the model and decimator at the nearest corner (python3 -m menta.conv), with its phase, the mean and rms of the temperatures that menta_temperature gives in Icarus for the model's counts, and the rms in degrees (MODE=fast for OSR 64, CHOP=1 for the chopped conversion, TRIM=-512 to 511 adds that many 1/64 K to the temperature) |
| `make law` | rtl/menta_law_pkg.sv, the temperature law's segment table, from menta/law.py (`python3 -m menta.law --costs` prints the tables it chose from) |
| `make chop-costs` | the model bench with the chopped readings for every DROP from 0 to 4, the toggle's cost in both modes and the fast-mode offset share, outside CI |
| `make flow` | menta_logic (decimator and temperature conversion) through the stock sky130_fd_sc_hd flow, violations, slack, area and cells |
| `make datasheet` | the model from -40 to 125 C, two temperatures at a time (doc/model_sweep.csv), its temperature error before and after a one-point trim (doc/model_temperature_error.csv) and the datasheet plots, outside CI |
| `make datasheet-offsets` | the precise reading against each offset at ss_hot, chopped and unchopped (doc/model_offsets.csv), and the datasheet plots, outside CI |
| `make crossed` | each block's shortest bench at the crossed corners of benches/crossed.toml, outside CI |
| `make test` | pytest and, beside it, signoff on every configuration |

## 5 Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block |
| rtl/ | menta_decimator.sv, menta_temperature.sv, menta_logic.sv and the generated law package menta_law_pkg.sv |
| model/ | the real-number loop model and its Icarus top level |
| benches/ | ngspice decks and SystemVerilog testbenches |
| layout/ | one gdstk script per drawn cell |
| flow/ | menta_logic's OpenROAD configuration, constraints and run scripts |
| menta/ | ETF generator, sizing, measurements, bench commands and plots in Python |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, cases written by the project and planted faults |
| doc/ | datasheet, design review, crossed corners and design notes |

## 6 Open Items

Rows not met yet are listed in signoff/pending with their reasons, and CI
prints that list. The integrator leak (leak_tau) is 3.98 to 4.65 ms against
10 ms. The transconductor's own output capacitance, 10.6 to 13.7 fF per node
extracted, bounds the time constant at T C / (2 x 13.6 fF), about 8.65 ms for
20 pF, because the chopper swaps it at every reference edge, so 10 ms cannot
be reached at 20 pF. Minimum chopper gates raised it from 3.31 to 3.91 ms
(doc/notes/85), and the row stays listed with that bound. The leak also turns
a DC part of the EMF into a phase error. In the straight state 2 mV more DC
moves the reading by -0.243 degree at ff_hot, more than the 0.1 degree
per mV that the design review allows, and chopping brings that to
-0.020 degree for the mean of both states (section 1). Fast mode runs
unchopped, so the case stays listed for it. The drawing of the remaining
blocks is planned and listed there too. The crossed
corners are in doc/crossed_corners.md. Every crossing met every row there,
on the design before the input chop's XOR gates, and they were not rerun.

CI took 3,300 s on eight cores in a fresh clone of commit 7234aa1 (3,240 s
for signoff/menta.toml and 24 s for signoff/menta_core.toml, which `make
test` prints), within the 60 minutes that CI is allowed and over the
specification's aim of 30 minutes. Fourteen whole-circuit runs of the
extracted core (four corners, three mismatch samples at tt, three at ss_hot,
the known answer and three chop cases at ff_hot) fill the eight cores twice,
at 1,120 to 1,200 s each, beside the flow of menta_logic on two cores for 16
minutes. Looser tolerances and a shorter warm-up are kept, and trap
integration, a looser chgtol, KLU and a longer maximum time step were tried
and dropped (doc/notes/01).
