# MENTA Temperature-Sensor Readout

## 1 Description

MENTA reads out a thermal-diffusivity temperature sensor in SKY130. A CMOS
driver switches the heater of an electrothermal filter (ETF) at 85 kHz, and
the readout turns the phase of the thermopile signal into a bitstream through
a first-order, single-bit phase-domain sigma-delta modulator. A sinc-squared
decimator turns the bitstream into a 25-bit count at an oversampling ratio of
64 (fast mode) or 4096 (precise mode), and menta_temperature turns each count
into a temperature in Celsius. The ETF phase grows with temperature as T^0.9,
about 0.23 degree per kelvin at 27 C.

```
            vdd_ext --2 ohm--1 nH--+-------------------- vdd (readout and driver)
                                   |
 drive -->[driver]--heat--> ETF heater (bench model)
             ^            ETF thermopile (5 kohm) --tp/tn--> [gm]==> [chopper]==> [cint]
             |                                                 ^           ^   rst    |
             |                              [bias]--vb*, vcmi--+   ck/ckb  |   [cmfb]-+--> vcmfb to gm
             |                                                             |          |
             |           ref_lo, ref_hi --> [refsel] <--------- q --- [comparator] <--+ strobe
             |                                 ^    |
             +------------------------- chop --+    bit
             |                                      v
             +-------------------------------- [menta_decimator] --> count, valid
                                                          |
                                           trim --> [menta_temperature] --> temperature
```

A folded-cascode transconductor with a large pfet_01v8_lvt input pair and
gain-boosted cascodes turns the thermopile voltage into a differential
current. The chopper at its outputs demodulates that current with the
reference chosen by the last bit, 45 degrees for bit 0 (ref_lo) and 112.5
degrees for bit 1 (ref_hi), and the result is integrated on a 20 pF floating
MIM capacitor whose common mode is held by switched-capacitor feedback. A
StrongARM comparator samples the integrator once per drive period. The
current into the integrator averages to (2/pi) Gm A sin(phi_etf - phi_ref),
so the loop settles where the bit density mu gives

    phi = 45 + 67.5 mu  (degrees)

The transconductor's offset and flicker noise are chopped, because the
chopper sits directly ahead of the capacitor.

In precise mode the decimator also chops the whole readout (section 6.1).
Its output chop inverts the heater drive and the comparator's decision
together, every N/2 periods, so that the thermopile's DC part and the
offsets of the transconductor and the comparator change sign against the
signal while the bit, which is the reference select, keeps its density.

Each block is one hand-written SPICE subcircuit in ip/, listed below.
menta_readout only connects them.

| Block | Ports | Function |
|---|---|---|
| menta_bias | vdd vss en vbp vbpc vbnc vbn vcmi vcmo | beta-multiplier on res_high_po with start-up, cascode biases, vcmi near 0.4 V, vcmo = vdd/2 |
| menta_driver | vdd vss en chop in heat | kit XOR of in and chop, then a tapered CMOS inverter chain for the 1.6 kohm heater |
| menta_gm | vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmfb | folded cascode with a pfet_01v8_lvt pair and gain-boosted NMOS and PMOS cascodes, drawn |
| menta_chopper | vdd vss inp inn outp outn ck ckb rst vcmo | four transmission gates of minimum devices, the reset switches to vcmo and their inverter, drawn |
| menta_cint | p n | 20 pF cap_mim_m3_1 in two anti-parallel halves, drawn |
| menta_cmfb | vdd vss outp outn vcmo vbn phi1 phi2 rst vcmfb | switched-capacitor common-mode feedback onto part of the folding sinks |
| menta_comparator | vdd vss inp inn clk q qb | static preamplifier, StrongARM latch and SR latch |
| menta_refsel | vdd vss ref_lo ref_hi q chop bit ck ckb | kit standard cells, bit = q XOR chop selects the chopper clock |
| menta_readout | vdd vss en rst chop drive ref_lo ref_hi strobe phi1 phi2 tp tn heat bit | top level |
| menta_decimator | strobe rst_n osr_sel chop_en bit_in count valid ready chop | sinc-squared decimator and chop sequencer in SystemVerilog (rtl/) |
| menta_temperature | strobe rst_n count valid ready osr_sel chop_en trim temperature temperature_valid | count to temperature by the segment table of rtl/menta_law_pkg.sv, with the trim added |
| menta_logic | strobe rst_n osr_sel chop_en bit_in trim count valid ready chop temperature temperature_valid | the decimator and menta_temperature, the design that the flow builds |

## 2 Pins

The readout's pins are listed below. Clocks are logic levels from 0 to vdd,
with phases in degrees of the drive period (drive rising at 0).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the heater through the package |
| en | input | enables bias and heater driver, active high |
| rst | input | ties the integrator plates to vcmo and precharges the CMFB, active high, held high while en is low and released at the second strobe after en rises, at power-up and after every power-down |
| chop | input | input chop, high inverts the heater drive and the decision together, changed only at the falling edge of strobe |
| drive | input | 85 kHz heater clock, high from 0 to 180 degrees |
| ref_lo | input | 45 degree reference, high from 135 to 315 degrees |
| ref_hi | input | 112.5 degree reference, high from 202.5 to 22.5 degrees |
| strobe | input | comparator clock, high from 258.75 to 303.75 degrees |
| phi1, phi2 | input | CMFB clocks, phi2 high from 67.5 to 247.5 degrees, phi1 its complement with 20 ns gaps |
| tp, tn | analog | thermopile, tn is held at vcmi |
| heat | output | heater drive |
| bit | output | modulator output, 1 selects ref_hi for the next period in both chop states |

The decimator menta_decimator (rtl/menta_decimator.sv) has the ports below.

| Port | Direction | Width | Function |
|---|---|---|---|
| strobe | input | 1 | comparator clock, the decimator acts on its falling edge |
| rst_n | input | 1 | asynchronous reset, active low, clears every register and selects N = 64 |
| osr_sel | input | 1 | N = 64 (0) or 4096 (1); a change is taken at the next falling edge of strobe, whose bit is dropped, and the conversion restarts |
| chop_en | input | 1 | system-level chopping on (1) or off (0); a change restarts the conversion as one of osr_sel does |
| bit_in | input | 1 | modulator bit, read at the falling edge of strobe |
| count | output | 25 | sinc-squared count c, phi = 45 + 67.5 c / F, held until the next output |
| valid | output | 1 | high from the second output after reset or a change of osr_sel or chop_en |
| ready | output | 1 | high for one strobe period after every output, the first included |
| chop | output | 1 | input chop state for the readout, set at the falling edge of strobe, low while chop_en is low |

A count whose window includes en low or rst high is not valid, so rst_n is
held low while rst is high.

The full scale F is N^2 with chop_en low. With chop_en high, chop toggles at
the falling edges of strobe that open the first and the second half of each
conversion, so every window holds both states with equal weight. The bit
read at a toggle edge is still the decision XOR the old chop, while the
window it opens uses the new chop, so it is counted inverted. The first
DROP bits after each toggle (the parameter DROP, 0 to 4, default 2) are left
out of the sums, so F = N (N - 2 DROP).

The readout's chop pin is driven from the decimator's chop output. chop_en
should be high in precise mode and low in fast mode (section 6.1). At a
toggle edge bit_in must still carry the old chop when it is sampled, so the
flow of section 9.3 checks hold with bit_in changing right at the falling edge
of strobe, and the readout's XOR adds its own delay on top.

menta_logic (rtl/menta_logic.sv) contains the decimator and
menta_temperature and adds the ports below. menta_temperature acts on the
falling edge of strobe, as the decimator does.

| Port | Direction | Width | Function |
|---|---|---|---|
| trim | input | 10 | signed offset added after the law, 1/64 K per LSB (-8 to +7.98 K), taken at the start of each conversion |
| temperature | output | 16 | signed temperature in Celsius, 1/64 K per LSB, held until the next conversion ends |
| temperature_valid | output | 1 | high from the end of the first conversion of a valid count, low while valid is low |

A conversion starts at the falling edge of strobe at which ready and valid
are both high, and it latches count, osr_sel, chop_en and trim there. It
ends 21 strobe periods later, when temperature and temperature_valid are
written together. Whenever valid is low, a conversion in progress is
abandoned and temperature_valid falls, so a change of osr_sel or chop_en
never yields a temperature of a count taken in the other mode.

The first output after a restart covers only half of the triangular window,
so valid stays low on it. A conversion therefore takes 2N strobe periods
after a restart and N periods after that: 1.5 ms and 0.75 ms in fast mode,
96 ms and 48 ms in precise mode.

## 3 Operating Conditions

The readout is specified over the conditions below. The four corners of
section 4 are the ends of these ranges.

| Parameter | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| drive frequency | 85 kHz (T = 11.765 us) |
| heater | about 1.6 kohm, 1.0 mW at 1.8 V |
| thermopile | 5 kohm, 160 uVpp at 1 mW and 27 C |
| package supply | 2 ohm and 1 nH shared with the heater |
| decimator clock | strobe, timed at up to 10 MHz by the flow of section 9.3 |

## 4 Electrical Characteristics

The figures below come from `signoff run signoff/menta.toml` in CI on a
fresh clone of commit 7234aa1, at the four corners tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).
In the source column, "extracted" means a transistor bench in ngspice with
the drawn transconductor, chopper and integrating capacitor extracted and the
other blocks as schematics, "model" the real-number model with parameters
from block simulations of the same netlists at the same corner, and "RTL"
and "flow" the logic in Icarus and menta_logic after the stock OpenROAD flow. Each
figure is the worst over the corners or samples that its row names. The
transconductor noise is a .noise estimate, because ngspice has no periodic
noise analysis.

| Parameter | Conditions | Limit | Worst | Where | Source, bench |
|---|---|---|---|---|---|
| Readout error | 128 drive periods, typical | at most 1.2 deg | 0.19 deg | tt | extracted, loop |
| Readout error | 128 drive periods, every corner | at most 2.0 deg | 0.25 deg | ss_cold | extracted, loop |
| Readout error with mismatch | 3 fixed-seed samples | at most 2.0 deg | 0.24 deg | tt | extracted, loop |
| Readout error with mismatch | 3 fixed-seed samples | at most 1.0 deg | 0.30 deg | ss_hot | extracted, loop |
| Precise-mode error | OSR 4096, model minus ideal loop | at most 1.5 deg | 0.21 deg | ss_cold | model |
| Precise-mode error with offsets | comparator +-2 mV, transconductor +-2.5 mV | at most 1.5 deg | 0.62 deg | ss_hot | model |
| Precise-mode resolution | OSR 4096, rms of 32 conversions | at most 0.2 deg | 0.123 deg | ss_hot | model |
| Fast-mode resolution (stretch) | OSR 64, rms of 32 conversions | at most 1.5 deg | 0.83 deg | ss_hot | model |
| Model against transistors | corrected 128-period phase | at most 0.6 deg | 0.029 deg | ss_hot | model and extracted, loop |
| Model against transistors, inverted state | chop 1, corrected 128-period phase | at most 0.6 deg | 0.003 deg | ff_hot | model and extracted, loop |
| Chopped offset share | precise mode chopped, both offsets at 3 sigma, distance from the zero-offset reading | at most 0.1 deg | 0.017 deg | ss_hot | model |
| Unchopped offset share | the same without chopping, printed | | 0.497 deg | ss_hot | model |
| Chopped DC shift | mean of both chop states, 2 mV more DC in the EMF | within 0.05 deg | -0.020 deg | ff_hot | extracted, loop |
| Straight DC shift | straight state alone, 2 mV more DC in the EMF, printed | | -0.243 deg | ff_hot | extracted, loop |
| Measured step against formula | (2/pi) Gm A (sin(phi - 45) + sin(112.5 - phi)) T / C | within 10% | 5.3% | ff_hot | extracted, loop |
| Error spread (stretch) | signed error over the corners | at most 0.2 deg | 0.11 deg | all four | extracted, loop |
| Readout power | heater excluded | at most 0.4 mW | 0.285 mW | tt | extracted, loop |
| Readout power | heater excluded, every corner | | 0.531 mW | ff_hot | extracted, loop |
| Transconductor input noise | 85 kHz | at most 15 nV/rtHz | 13.9 nV/rtHz | ss_hot | extracted, gm_noise |
| Transconductor supply rejection | 85 kHz, input-referred, 10 samples | at least 75 dB | 86.9 dB | ff_hot | extracted, gm_psrr |
| CMFB phase margin | | at least 60 deg | 77.4 deg | ss_cold | extracted, cmfb |
| vcmo buffer phase margin | readout held in reset | at least 60 deg | 92.4 deg | ff_hot | extracted, vcmo_stability |
| Gain-boost phase margin | from the overshoot of a 1 mV step | at least 45 deg | 48.8 deg | ss_cold | extracted, boost |
| Bias start-up | from the end of a 50 us supply ramp, and from an enable raised after it | at most 20 us | 0.45 us | ss_cold | schematic, startup |
| Transconductor time constant | Rout,diff x 20 pF | at least 10 ms | 46.4 ms | ss_cold | extracted, gm_op |
| Transconductor delay | at 85 kHz, input pole included | at most 0.2 deg | 0.155 deg | ff_hot | extracted, gm_op |
| Transconductor at low supply | ff_hot at 1.62 V | at least 10 ms, at most 0.2 deg | 33.3 ms, 0.157 deg | ff_hot | extracted, gm_op |
| Output node capacitance | per transconductor output | at most 20 fF | 13.7 fF | ss_hot | extracted, gm_op |
| Headroom | smallest VDS - VDSsat of the transconductor | at least 50 mV | 85 mV | ff_hot | extracted, gm_op |
| Headroom | smallest VDS - VDSsat of the comparator preamplifier, inputs at vcmo and 80 mV below | at least 50 mV | 103 mV | ss_cold | schematic, comparator_op |
| Headroom | smallest VDS - VDSsat of the bias devices | at least 50 mV | 154 mV | ss_cold | schematic, bias_op |
| Transconductor offset | 3 sigma of 30 samples | within 2.5 mV | 1.78 mV | tt | extracted, gm_offset |
| Comparator offset | 3 sigma of 30 samples | within 2 mV | 1.81 mV | tt | schematic, comparator_offset |
| Comparator kickback | decision-dependent, differential | at most 0.15 fC | 0.0002 fC | ss_cold | extracted, kickback |
| Comparator hold | decisions whose q changes at the falling strobe edge, input ramped 20 to 40 mV past the threshold, 16 cases | 0 | 0 | every corner | schematic, comparator_hold |
| Chopper charge injection | differential, per period | at most 0.15 fC | 0.0002 fC | ff_hot | extracted, chopper_charge |
| Reference delay | ref_lo and ref_hi pin to chopper gate | at most 3 ns | 0.50 ns | ss_cold | extracted, refsel |
| Start of the measurement | integrator within one step of threshold | at most 1 step | 0.33 | ss_hot | extracted, loop |
| Start of the measurement | output common mode from vcmo | within 10 mV | -5.1 mV | ss_cold | extracted, loop |
| Integrator leak | decay of a differential step, clocked | at least 10 ms | 3.98 ms, missed | ff_hot | extracted, leak |
| Known answer | 75 degree sinusoid, density 0.45 | 0.4422 to 0.4578 | 0.4531 | tt | extracted, known_answer |
| Decimator bench | valid counts against a direct sum of the selects, chopped and straight, full scale at both ratios, DROP 2, 0 and 4 | 0 failures | 0 in 129 valid counts | | RTL, decimator |
| Decimator reset | outputs X or Z after reset, chop included | 0 | 0 in 33,658 samples | | RTL, decimator |
| Temperature bench | every temperature against the law's fixed point, both ratios, chopped and straight, trim at its ends and zero | 0 failures | 0 in 6,792 counts | | RTL, temperature |
| Temperature law, N = 4096 | RTL less the exact temperature of the count, ideal reading, -40 to 125 C | at most 0.02 K | 0.0104 K | | RTL, temperature |
| Temperature law, N = 64 | the same | at most 0.05 K | 0.0101 K | | RTL, temperature |
| Temperature reset | outputs of menta_logic X or Z after reset | 0 | 0 in 34,002 samples | | RTL, temperature |
| Logic layout | menta_logic, routing and antenna violations | 0 | 0 | | flow |
| Logic slack | menta_logic, slow and fast Liberty, 5% derate | at least 0 ns | 1.005 ns, 0.181 ns | ss_100C_1v60, ff_n40C_1v95 | flow |

One row is missed and stays open in signoff/pending. The integrator leaks
with a time constant of 3.98 to 4.65 ms, because the chopper swaps the
capacitance of the transconductor outputs and of its own nodes at every
reference edge and the CMFB refresh capacitors take charge once per period.
The transconductor's 13.6 fF per output alone bounds the time constant at
T C / (2 x 13.6 fF), about 8.65 ms for 20 pF, so the 10 ms of the row cannot
be reached with this capacitor (doc/notes/21, 47, 48 and 85). The leak's
cost is inside every error figure above. The rows on headroom, the vcmo
buffer, offsets, kickback, charge, delay and the start of the measurement are
the design review's own checks rather than the specification's, and the
chopper's charge is judged in signoff/menta_core.toml.

![Loop bench at tt](img/loop_tt.png)

The plot shows the integrator over four measured periods and the running
density over the 128 measured periods of the loop bench at tt on the
extracted core, from the record of the CI run of section 4 (`python3 -m
menta.plots`).

## 5 Transfer Function and Sensitivity

The bench ETF's phase at the thermopile radius s = 24 um is s sqrt(pi f / D),
with D(300 K) = 0.89 cm2/s falling as T^-1.8, so the phase grows as T^0.9.
It is 60.1, 75.4 and 97.3 degrees at -40, 27 and 125 C, and its slope at
27 C is 0.9 phi / T, about 0.23 degree per kelvin.

The loop does not read the phase linearly. Its two references weigh the
signal by sin(phi - 45) and sin(112.5 - phi), so for a sinusoidal EMF the
reading is

    45 + 67.5 sin(phi - 45) / (sin(phi - 45) + sin(112.5 - phi))

which equals phi at 45, 78.75 and 112.5 degrees and bends by up to 1.6
degrees in between (+1.6 near 59 and -1.6 near 99 degrees). The heater's
square-wave drive adds odd harmonics to the EMF, which move the reading
further. Both belong to the sensor and the loop law, not to the circuit.
menta_temperature removes them together with the T^0.9 law (section 9.2).
The readout error of section 4 is taken against an ideal loop fed the same
EMF, so neither enters it.

![Sine non-linearity](img/nonlinearity.png)

The plot gives the reading minus the ETF phase for the ideal loop on a
sinusoid, for the ideal loop on the bench ETF, and for the model with the
block parameters of the corner nearest each temperature (section 6).

## 6 Reading Against Temperature

The table below gives the model's reading from -40 to 125 C. Each point
takes the block parameters of the corner nearest its temperature (ss_cold
below -6.5 C, tt up to 76 C and ss_hot above) with the ETF at its own
temperature, from `make datasheet` (python3 -m menta.datasheet sweep, which
writes doc/model_sweep.csv) on the extracted core, with the circuits and
model of commit 0d9f4bb. The ideal reading
is the ideal loop on the same EMF, and the difference is the readout error of
the model.

| Temperature | Corner | ETF phase | Ideal reading | Model reading, OSR 4096 | Model - ideal | rms, OSR 4096 | rms, OSR 64 |
|---|---|---|---|---|---|---|---|
| -40 C | ss_cold | 60.03 | 61.68 | 61.89 | +0.213 | 0.050 | 0.34 |
| -20 C | ss_cold | 64.65 | 65.73 | 65.93 | +0.200 | 0.054 | 0.36 |
| 0 C | tt | 69.23 | 69.71 | 69.89 | +0.174 | 0.048 | 0.32 |
| 27 C | tt | 75.36 | 75.09 | 75.25 | +0.160 | 0.054 | 0.36 |
| 50 C | tt | 80.53 | 79.71 | 79.86 | +0.148 | 0.060 | 0.40 |
| 75 C | tt | 86.12 | 84.85 | 84.98 | +0.135 | 0.067 | 0.45 |
| 100 C | ss_hot | 91.67 | 90.18 | 90.32 | +0.141 | 0.108 | 0.72 |
| 125 C | ss_hot | 97.18 | 95.78 | 95.91 | +0.125 | 0.123 | 0.82 |

All phases are in degrees. The reading rises by 34.0 degrees over the range,
0.21 degree per kelvin on average, and the model's error stays between
+0.13 and +0.21 degree.

![Reading against temperature](img/transfer.png)

### 6.1 Offsets and Chopping

In precise mode the decimator chops the readout (chop_en high). It inverts the
heater drive and the reference select every N/2 periods and leaves out the
first 2 bits after each toggle (DROP = 2), so that the thermopile's DC part
and the offsets of the transconductor and comparator enter the two halves of
every window with opposite signs. Fast mode runs unchopped, because at
N = 64 chopping raises the rms of a reading by more than it removes from the
offsets (doc/notes/93).

The table below gives the model bench's figures on the extracted core
(`signoff sim signoff/menta.toml model --corner CORNER --samples 0`). The
offset share is the largest distance of the four cases with both offsets at
their 3-sigma limits from the zero-offset reading, taken without noise. The
toggle cost is the chopped reading on the EMF that the bench ETF gives after
each toggle, less the same with the EMF switched at once.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Offset share, chopped precise | at most 0.1 deg | 0.006 deg | 0.005 deg | 0.017 deg | 0.013 deg |
| Offset share, unchopped precise | | 0.142 deg | 0.337 deg | 0.497 deg | 0.391 deg |
| Chopped precise error, model minus ideal loop | | +0.147 deg | +0.194 deg | +0.190 deg | +0.186 deg |
| Chopped precise rms, 32 conversions | | 0.044 deg | 0.043 deg | 0.103 deg | 0.064 deg |
| Toggle cost, precise | | -0.004 deg | +0.013 deg | +0.007 deg | +0.010 deg |
| Chopped fast rms, for comparison | | 0.632 deg | 0.637 deg | 1.021 deg | 0.772 deg |
| Toggle cost, fast, for comparison | | +0.030 deg | -0.038 deg | +0.116 deg | +0.085 deg |

The plot sweeps one offset at a time at ss_hot, where the leak costs most,
from `make datasheet-offsets` (doc/model_offsets.csv). Unchopped, the
transconductor's offset moves the reading by about 0.16 degree per mV. Chopped, no
point lies more than 0.015 degree from the zero-offset reading, which is the
size of the count pattern that a loop without noise leaves (doc/notes/91).

![Offset share against offset at ss_hot](img/offsets.png)

### 6.2 Temperature Error

The model's temperature error is the temperature that the exact inverse of
the law gives for the model's precise reading, less the ETF's temperature.
The law is the ideal loop's reading of the bench ETF (menta/reading.py), so
the error holds only what the readout adds. It comes from the sweep of
section 6, in which every row also carries the chopped reading and the
shares of the four cases with both offsets at their 3-sigma limits, taken
without noise as in section 6.1. The offset bounds are the reading plus the
smallest and the largest of those shares. A one-point trim at 27 C takes off
each case's own error at 27 C. The figures are from the model, not from a
transistor-level run, and are listed below for -40 to 125 C.

| Figure | Unchopped | Chopped |
|---|---|---|
| Error before trim, zero offset | +0.60 to +1.21 K | +0.82 to +1.12 K |
| Error before trim, 3-sigma offsets | -1.40 to +2.86 K | +0.79 to +1.12 K |
| Error after trim at 27 C, zero offset | -0.33 to +0.28 K | -0.05 to +0.25 K |
| Error after trim at 27 C, 3-sigma offsets | -2.73 to +2.23 K | -0.06 to +0.27 K |

The error of each temperature is in doc/model_temperature_error.csv, from
`make datasheet` at commit 0d9f4bb on the extracted core. Chopped, the
offsets move the error by at most 0.08 K, and what remains is the
readout's own systematic part (the transconductor's lag and the leak on the
signal's own waveform), which follows the signal and is not chopped. It is
+0.8 to +1.1 K before trim, so the trim removes most of it. After the trim
the residue is largest at -40 C (+0.25 K). Below -6.5 C the sweep takes the
block parameters of ss_cold instead of tt, so part of that residue is the
step between the two corners rather than temperature alone. Unchopped, the
offsets spread the error over 4 K before trim, and a one-point trim does not
remove the spread, because the offsets' share of the reading changes sign
between 50 and 75 C.

![Temperature error against temperature](img/temperature_error.png)

## 7 Resolution

ngspice has no periodic noise analysis, so the resolution is an estimate.
The model bench takes the transconductor's input noise density at 85 kHz from
.noise on the extracted cell, adds the thermopile's 4kT x 5 kohm, and feeds
the sum to the model as a seeded Gaussian charge of Gm sqrt(S T / 2) per
period. The rms is taken over 32 conversions. The plot compares the model at
OSR 64 and 4096 with the white-noise estimate sqrt(S / 2T) / ((2/pi) A
(sin(phi - 45) + sin(112.5 - phi))) per period, whose variance sinc-squared
decimation by N divides by 1.5 N.

Resolution is worst at 125 C, where the EMF amplitude falls to 44 uV and the
loop's gain, sin(phi - 45) + sin(112.5 - phi), is lowest. The thermopile alone
sets a floor of about 0.063 degree rms there in precise mode.

![Resolution against OSR](img/resolution.png)

The table below gives the same rms in kelvin, divided by the slope of the
law at each temperature (0.199 to 0.232 degree per kelvin), from the
unchopped readings of the sweep of section 6 (doc/model_sweep.csv, model).

| Temperature | Corner | Slope | rms, OSR 4096 | rms, OSR 64 |
|---|---|---|---|---|
| -40 C | ss_cold | 0.205 deg/K | 0.25 K | 1.64 K |
| 0 C | tt | 0.199 deg/K | 0.24 K | 1.62 K |
| 27 C | tt | 0.200 deg/K | 0.27 K | 1.79 K |
| 75 C | tt | 0.209 deg/K | 0.32 K | 2.14 K |
| 125 C | ss_hot | 0.232 deg/K | 0.53 K | 3.56 K |

Chopped, the precise rms at the four corners is that of section 6.1 (0.043
to 0.103 degree). `make conv` prints the rms of the temperatures that
menta_temperature gives for the model's own counts: at 125 C and ss_hot in
precise mode 0.529 K unchopped (0.1232 degree) and 0.443 K chopped (0.1035
degree), over 32 conversions each.

## 8 Power

The supply power of the readout, heater excluded, is measured over the 128
measured periods of the loop bench in the CI run of section 4 and listed
below with the heater's own power from the same runs.

| Corner | Readout | Heater |
|---|---|---|
| tt | 0.285 mW | 1.00 mW |
| ss_cold | 0.186 mW | 0.81 mW |
| ss_hot | 0.271 mW | 0.81 mW |
| ff_hot | 0.531 mW | 1.21 mW |

The transconductor's 80 uA tail and its cascode branches take most of the
readout power. The specification limits the power at the typical corner
only. The largest figure is at ff_hot, because the bias core's current is
proportional to absolute temperature over a resistor that is at its low
corner there, and the supply is 10% higher. The heater power follows vdd^2 /
(2 R) through the driver.

## 9 Logic

### 9.1 Decimator

menta_decimator is sinc-squared: two 25-bit integrators at the strobe rate
and two combs at the output rate, with the output c = N^2 for an all-ones
bitstream. With chop_en high the full scale is N (N - 2 DROP), reached when
every window selects ref_hi. Its self-checking testbench
(benches/menta_decimator_tb.sv) runs it behind the real-number loop model,
forms the readout's bit as the decision XOR chop, and compares every valid
count bit-exactly with a direct triangular-weight sum over the selects that
the readout used, with the windows left out after each toggle at weight
zero. It also checks chop against its own toggle schedule and every
full-scale and zero count against N^2 or N (N - 2 DROP). The run covers both
ratios in both modes, resets in mid-conversion with chop_en low and high,
and every change of osr_sel and chop_en both at a non-zero count and during
an all-ones or all-zeros run. The `decimator` bench runs it with the
decimator's own DROP and with DROP = 0 and 4, together with a separate Icarus
test that holds and releases reset with chop_en low and high and counts
outputs, chop included, that are X or Z.

### 9.2 Temperature Conversion

menta_temperature removes the loop's sine law, the drive's odd harmonics as
the bench ETF passes them, and the ETF's T^0.9 law in one step. The law is
the ideal loop's reading of the bench ETF from -55 to 150 C (menta/reading.py),
inverted. The count is first scaled to a density x of 24 bits, by a shift at
N = 64 and by the reciprocal of (N - 2 DROP) / N in chopped mode, and x is
clamped to the densities of -55 and 150 C. The top six bits of x then select
one of 64 segments, of which 42 are reached, and a straight line in the
remaining 18 bits gives the temperature in 2^-6 of 1/64 K. It is rounded to
1/64 K and the trim is added. One shift-and-add multiplier, two bits a
strobe period, serves both the scaling and the line, so a conversion takes
21 periods, well inside the 64 periods between counts at N = 64.

The segment table is written by `make law` (python3 -m menta.law) as
rtl/menta_law_pkg.sv, and pytest rebuilds it and compares it with the
committed file. The generator fits each segment by reweighted least squares
and takes the smallest table whose error before the output rounding stays
within 0.004 K at every density code and whose codes never fall as the
density rises (doc/notes/94). Quadratic and cubic tables are smaller, but
the quadratic one of 11 segments lets codes fall at 60 densities and the
cubic one needs 44 periods, so the straight line is used.

The `temperature` bench (menta/temperature_bench.py) compares every
temperature bit-exactly with the numpy model of the same fixed point
(law.fixed_temperature), over 6,792 counts in the four modes, with trim at
-512, 0, 511 and at random, counts at 0, at full scale and on both sides of
every segment edge and clamp, and with conversions abandoned by a change of
mode at the start edge and by valid falling midway. A short run of
menta_logic on a pulse-density bitstream checks 24 temperatures against the
law of the counts that the decimator itself gave, and a reset test counts X
or Z on every output of menta_logic. The law's error is the RTL's
temperature less the exact temperature of the count it was given, for the
ideal reading of the bench ETF from -40 to 125 C in steps of a third of a
kelvin, which fall between the output's 1/64 K steps. The figures below come
from the `temperature` bench (RTL in Icarus) of the CI run of section 4.

| Figure | Limit | Value |
|---|---|---|
| failures, vectors and menta_logic | 0 | 0 in 6,792 counts and 24 results |
| law error, N = 4096 (temperature_law_fine) | at most 0.02 K | 0.0104 K |
| law error, N = 64 (temperature_law_coarse) | at most 0.05 K | 0.0101 K |
| unknown outputs after reset (temperature_reset) | 0 | 0 in 34,002 samples |
| RTL temperature less the true temperature, N = 64 | | 0.052 K |

The last line adds the count's own rounding to the law's error. At N = 64 a
count is 0.071 to 0.088 K, so half a count, the output rounding and the law
together reach 0.052 K. At N = 4096 the count's rounding is below 1e-5 K.

### 9.3 Flow

menta_logic is taken through the stock OpenROAD flow for sky130_fd_sc_hd by
`make flow` (flow/config.mk and flow/menta_logic.sdc), with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners both repaired and a
5% early and late derate. strobe is timed at 100 ns, over a hundred times
faster than the readout's 85 kHz. Inputs are timed from the rising edge of
strobe to the falling edge that samples them, as the comparator drives
bit_in, and trim is timed as osr_sel. Hold at bit_in is also checked with
bit_in changing right at the falling edge, as a toggle of chop makes it
through the readout, and the flow adds hold buffers on that path. Yosys
reads the segment table as a 5,376-bit ROM, which the flow's guard against
RAMs of flip-flops would refuse, so the guard is raised to 8,192 bits
(doc/notes/96). The results below come from the flow bench of the CI run of
section 4, which took 16 minutes on two cores.

| Figure | Value |
|---|---|
| logic cells | 2,836 |
| logic cell area | 25,691 um2, design area 26,562 um2 at 49% utilisation |
| routing DRC and antenna violations | 0 |
| worst slack, ss_100C_1v60 | +1.005 ns (hold), setup +6.048 ns |
| worst slack, ff_n40C_1v95 | +0.181 ns (hold), setup +23.36 ns |

The slack is read with one Liberty corner loaded at a time, from the final
database and the flow's own parasitics (flow/corner_sta.tcl). The flow
extracts one RC corner, so both timing runs use the same parasitics.

## 10 Drawn Cells

The transconductor, the chopper and the integrating capacitor are drawn by
one gdstk script each in layout/, which reads every device's model, size and
finger count from the cell's netlist in ip/. `make core-gds` draws them and
runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
netgen) and the extraction through `signoff run signoff/menta_core.toml`.
Every bench of the whole readout simulates the extracted netlists of these
three cells. The other blocks are schematics with junction areas and
estimated wire loads.

The matching of each cell is listed below with its area.

| Cell | Area | Matching |
|---|---|---|
| menta_gm | 44326 um2 | input pair in 16 fingers each, two ABBA common-centroid halves with dummies either side of an n-tap column, in its own n-well tied to the tail; sinks in ABBA units and PMOS loads in ABBA units with equal tracks, with dummies; cascodes and boost devices mirrored about the centre line, each PMOS cascode in its own n-well tied to its load node |
| menta_chopper | 125 um2 | straight and crossed switch columns mirrored, so that both plates and both transconductor nodes see equal wiring |
| menta_cint | 29309 um2 | 16 MIM units of 1.25 pF in an ABBA/BAAB common centroid of the two anti-parallel halves, inside a ring of 20 shorted dummy units |

![menta_gm](img/menta_gm.png)

![menta_chopper](img/menta_chopper.png)

![menta_cint](img/menta_cint.png)
