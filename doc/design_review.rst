.. ---------------------------------------------------------------------------
.. design_review.rst      review findings and the runs that cover them
.. ---------------------------------------------------------------------------

======================
MENTA Design Review
======================

1 Plan Review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below came with a failing case worked through the plan, and the
plan carries its fix. The last column names the bench or test that covers the
finding, and says where that bench is not built yet. Measured figures in
the first two tables come from `signoff run signoff/menta.toml` on the
schematic netlists of the first transistor design, before any block was
drawn. Those of section 3 name their run and netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMFB refresh capacitors and the chopper's swapped node capacitance
       leak the integrator where the offset triangle differs between the
       references. Cr = 100 fF and 40 fF per chopper node cost about 1.9
       degrees at ss_hot with 1.2 mV of offset.
     - serious
     - phi2 ends at 247.5 degrees, inside the window where both references
       are high. Cr at most 150 fF, at most 20 fF per chopper node on the
       transconductor side.
     - Rows leak_tau (bench leak, tau at least 10 ms, every corner) and
       gm_output_capacitance. Each swap takes C_node Vd, so the swap alone
       limits tau to T C / (2 C_node), 5.9 ms at 20 fF; the refresh
       capacitors (25 fF) add T 2C / Cr = 19 ms. With the gain-boosted PMOS
       cascodes the outputs carry 10.6 to 13.6 fF and gm_output_capacitance
       is met, but the leak bench read 3.3 to 3.9 ms (doc/notes/48) and
       reads 3.98 to 4.65 ms with the minimum chopper gates of D3, so
       leak_tau stays open. The loop rerun with 1 mV more DC in the EMF, a
       scratch copy of the loop bench run once on the extracted core of
       commit d91fb65, moved the signed error from +0.153 to +0.071 degree
       at ss_hot (-0.082) and from +0.159 to +0.031 degree at ff_hot
       (-0.128), against 0.1 allowed. Before the PMOS gain boost the same
       rerun moved it by -0.80 and -0.51 degree. The ff_hot case stays open
       in signoff/pending, with leak_tau.
   * - R2
     - A pfet_01v8 input pair at vcmi = 0.5 V leaves the tail source in
       triode at ss_cold, and the supply rejection falls to about 50 dB.
     - serious
     - Input pair pfet_01v8_lvt, vcmi = 0.4 V.
     - Row gm_headroom (bench gm_op, VDS - VDSsat at least 50 mV at ss_cold
       and ff_hot, also printed by ``make sizing``). Row gm_psrr with its 10
       samples.
   * - R3
     - With the integrator input wired as sin(phi_ref - phi_etf) the loop is
       positive feedback and leaves its range in about 50 periods.
     - serious
     - The polarity chain from thermopile to reference select is fixed.
     - Row known_answer_density (bench known_answer, 75 degree sinusoid,
       density 0.45 within 1/128).
   * - R4
     - From the DC operating point the chopper is static, so offset drives
       the integrator to a rail, and recovery takes up to 357 periods.
     - serious
     - rst ties both plates to vcmo and precharges the CMFB sense capacitors.
       The bench releases it at the second strobe.
     - Rows loop_start_steps and loop_start_cm (bench loop, every corner).
       The common mode was 11.9 mV off at ff_hot on the extracted core,
       until the CMFB switches of D2 were moved into a p-well on vbn.
   * - R5
     - Folding sinks at gm/ID 3 are in triode at 0.25 V, and the leak costs
       8.5 degrees at ss_cold.
     - serious
     - Sinks at gm/ID of at least 10, tail 80 uA, output window 0.45 to
       1.12 V at ss_cold.
     - Rows gm_headroom and gm_tau (bench gm_op), gm_noise.
   * - R6
     - A decimator that discards two outputs after a change of osr_sel hides
       an uncleared comb stage.
     - serious
     - valid rises on the second output, every valid count is compared
       bit-exactly with a reference filter.
     - Rows decimator_bench and decimator_reset (bench decimator, Icarus):
       every valid count behind the real-number model is compared with a
       direct triangular-weight sum through a reset in mid-conversion and
       changes of osr_sel both ways at a non-zero count. The planted fault
       tests/faults/comb_not_cleared.patch makes the first valid count after
       each change wrong and fails decimator_bench.
   * - R7
     - The step table took the whole transconductance as the current through
       the floating capacitor, so steps and charge limits were twice too
       large.
     - moderate
     - Gm is half the transconductance of one input device. Kickback and
       injection under 0.15 fC.
     - Row comparator_kickback (bench kickback, every corner). Row
       step_formula (bench loop, every corner): the measured step D against
       (2/pi) Gm A (sin(phi - 45) + sin(112.5 - phi)) T / C, with Gm and C
       from block simulations at the same corner and A and phi from the
       record's EMF, within 10%.
   * - R8
     - The density correction is exact only with 129 strobes and each step
       paired with the bit that chose it.
     - moderate
     - The record is defined exactly.
     - tests/test_measure.py: known steps in both orders, 128 strobes, bits
       shifted by one, too few windows, missing and garbled files.
   * - R9
     - A start-up bench that takes its final value from the same run reads a
       core that never starts as settled.
     - moderate
     - The settled current comes from the deck's own operating point.
     - Row bias_startup at every corner, and the planted fault
       tests/faults/no_startup.patch.
   * - R10
     - A delay on the demodulation path is not cancelled by the ideal loop.
       5 ns costs 0.15 degree.
     - moderate
     - Reference pin to chopper gate under 3 ns at ss_cold. The ideal loop
       takes its edges from the drive pin.
     - Rows refsel_delay_lo and refsel_delay_hi (bench refsel, ss_cold).

2 Second Review
===============

A second reading of the plan gave three more cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A comparator offset holds the integrator away from zero at each
       strobe, and the charge that the refresh capacitors, the chopper and
       Rout then take each period is the same for both bits, so it moves mu
       directly. 10 mV costs about 0.85 degree at ss_hot.
     - serious
     - The refresh capacitors are now 25 fF, and the comparator has a
       preamplifier (L1 below).
     - Row comparator_offset_3sigma and the inserted-offset runs of
       doc/notes/35, under L1.
   * - -0.100
     - A plain folded cascode may not reach Rout,diff x C = 10 ms.
     - serious
     - The case held. The NMOS cascodes are gain-boosted, and each boost
       device has its own cascode. Rout,diff C is now 11.6 to 30 ms.
     - Row gm_tau (bench gm_op) at every corner, and row leak_tau for the
       whole integrator.
   * - S3
     - The start-up bench can take the off state of the beta-multiplier as
       its reference, so a core that never starts passes.
     - moderate
     - The operating-point current is accepted only within a band around
       the designed core current; otherwise the bench prints no value.
     - Row bias_startup and the planted fault.

3 Review of the First Transistor Design
=======================================

The first whole-circuit design was read as netlists, benches and waveforms,
and the loop was run at ss_hot with a comparator offset inserted. Each
finding below is closed by the row or run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop holds the integrator at the comparator threshold, and the
       swapped output capacitance leaks it with tau near 1 ms, so the offset
       costs about 0.13 degree per mV at ss_hot. The landed StrongARM had a
       3-sigma offset of 16.5 mV, which moved the error by +1.92 and -2.40
       degrees.
     - serious
     - A static preamplifier (nfet_01v8 pair of 50/4, gain 8 to 11) ahead
       of a StrongARM with larger latch devices. The offset sigma fell from
       5.5 to 0.45 mV, and the 3-sigma offset now moves the error by +0.21
       and -0.15 degree at ss_hot (doc/notes/35). The swapped capacitance is
       unchanged and stays open (gm_output_capacitance, leak_tau).
     - Row comparator_offset_3sigma (bench comparator_offset, 30 samples,
       within 2 mV; -1.51 to 1.50 mV). The inserted-offset runs are recorded
       in doc/notes/35. Row loop_error_mismatch_hot (loop at ss_hot with 3
       samples, at most 1.0 degree) reads +0.12, +0.19 and +0.21 degree on
       the extracted core with the gain-boosted PMOS cascodes (CI of commit
       13f9483). On the schematic of the first transconductor and bias the
       same samples read -0.92, +1.27 and +0.14 degrees, because the
       transconductor's own offset (sigma 0.81 mV) leaked through a 1 ms
       leak (doc/notes/47 and 48).
   * - L2
     - The gain-boost loops had 33.9 to 39.4 degrees of equivalent phase
       margin, and the drawn folding node adds capacitance.
     - moderate
     - A res_high_po of about 21 kohm in series with each compensation
       capacitor adds a zero near the boost crossover. The lag at 85 kHz is
       unchanged (doc/notes/28).
     - Row boost_stability, judged on the extracted transconductor over the
       NMOS and the PMOS boost loops: 48.9 to 56.1 degrees, set by the NMOS
       loops since their capacitors were cut for the lag at fs_hot
       (doc/notes/48).
   * - L3
     - The crossings that the ranges allow were never run.
     - moderate
     - Each block's shortest bench was run at eleven crossings
       (doc/crossed_corners.md). A weak-inversion bias core and the
       gain-boosted PMOS cascodes mended the hot crossings of low supply and
       of the resistor corners, and the PMOS boost was then sized so that
       sf_cold and fs_hot keep the load and the boost sinks in saturation.
       Every crossing meets every row.
     - make crossed; ff_hot at 1.62 V is kept as the rows
       gm_tau_low_supply and gm_delay_low_supply.
   * - L4
     - The input pair was one 952 um finger in the schematic, so schematic
       and drawing described different devices.
     - moderate
     - The schematics give the drawn finger counts, and each layout script
       reads its sizes from its netlist.
     - LVS of menta_gm, menta_chopper and menta_cint in
       signoff/menta_core.toml, and every transconductor and loop row of
       signoff/menta.toml on the extracted netlists. The planted fault
       tests/faults/missing_contact.patch fails the LVS of menta_gm.
   * - L5
     - ``make``, the first command of a new user, ends with an error while
       model_agreement is open.
     - minor
     - The loop bench runs the real-number model on its own record and
       prints model_gap_deg.
     - ``make`` in a fresh clone, which ends with the loop bench at tt and
       exits 0 once its rows are met.

4 Review of the Complete Design
==============================

The design that met every row but leak_tau and loop_start_cm was read as
netlists, benches, layouts and waveforms, with its CI rerun in a fresh clone,
and scratch decks at single corners tested the causes below. Each finding
is closed by the row or run named in its last column. Figures name their
run, and "extracted" means the drawn transconductor, chopper and capacitor
from their layouts with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The start-up deck raised en with the supply, and the ramp alone
       starts the core, so without its injector bias_startup still read
       0 us at tt, ss_hot and ff_hot.
     - serious
     - A second case in benches/startup.sp holds en low through the ramp
       from a kit inverter and raises it at 100 us, timed from the en edge.
       settle_us is the worse of the two cases (doc/notes/75).
     - Row bias_startup at every corner: the clean design settles within
       0.5 us in the late case. The planted fault
       tests/faults/no_startup.patch fails it at tt, ss_cold and ss_hot
       (100, 150 and 20.4 us). At ff_hot the core also starts without its
       injector, within 4.2 us, so that corner does not catch the fault.
       What starts it there was not examined.
   * - D2
     - loop_start_cm read 11.9 mV at ff_hot, a settled offset caused by
       junction leakage of the minimum nfet diffusions on vcmfb and the
       refresh bottom plates.
     - moderate
     - The five switches sit in a p-well on vbn, isolated by a deep n-well
       on vdd, so their junctions are at near-zero bias. A scratch run at
       ff_hot read 11.87 mV as drawn, -2.45 mV with the junctions zeroed and
       -3.29 mV with the fix (doc/notes/80).
     - Row loop_start_cm (bench loop, every corner): -2.0,
       -5.1, -4.2 and -3.3 mV at tt, ss_cold, ss_hot and ff_hot (CI of
       commit d8b5f05).
   * - D3
     - The chopper swaps about 10 fF of its own per node. Minimum nfet
       switches alone would cut that, and the transconductor's 13.6 fF per
       output bounds tau at 8.65 ms for 20 pF.
     - moderate
     - Minimum nfet_01v8_lvt switches alone do not conduct over the output
       window: at ss_cold they read 288 Mohm at the top of it against about
       1.2 Gohm of transconductor output resistance. The chopper keeps
       transmission gates, now of minimum devices (0.42/0.15 nfet,
       0.42/0.35 pfet), at most 85 kohm over the window at every corner and
       crossing (bench chopper_switch, doc/notes/85), and is redrawn with a
       pin shape on every port.
     - Row leak_tau (bench leak, every corner): 4.65, 4.62, 4.50 and
       3.97 ms at tt, ss_cold, ss_hot and ff_hot, from 3.31 to 3.91 ms. It
       stays listed as unmet with that bound. DRC and LVS of menta_chopper
       in signoff/menta_core.toml.
   * - D4
     - The vcmo buffer is a feedback amplifier with no stability row.
     - moderate
     - benches/vcmo_stability.sp runs the buffer in the readout held in
       reset, its largest load, and takes the loop gain from the
       closed-loop response to a current into its reference input
       (doc/notes/76).
     - Row vcmo_stability (at least 60 degrees, every corner): 99.8, 107.9, 106.8 and
       92.4 degrees at tt, ss_cold, ss_hot and ff_hot. A scratch deck
       that opens the loop read 3 to 5 degrees less before the buffer's
       pair was widened.
   * - D5
     - The comparator preamplifier's tail kept 36 mV of VDS - VDSsat at
       ss_cold, and none with its inputs 80 mV low after reset. No headroom
       row covered the comparator or the bias.
     - moderate
     - The preamplifier pair is nfet_01v8_lvt and its tail mirror twice as
       wide (doc/notes/81). The vcmo buffer's pair is twice as wide for the
       crossing ss_hot_rc_low (doc/notes/82).
     - Rows comparator_headroom (benches/comparator_op.sp, inputs at vcmo
       and 80 mV below it) and bias_headroom (bench bias_op), at least
       50 mV at ss_cold and ff_hot: 103 and 264 mV, 154 and 177 mV on the
       schematic. comparator_offset_3sigma reads 1.81 mV at tt against
       2 mV, from 1.51 mV.
   * - D6
     - The PMOS load nets of the drawn transconductor carried 45.3 and
       35.9 fF, inside the PMOS boost loops.
     - moderate
     - Both load tracks span the whole row with vdd between them
       (doc/notes/86): 47.7 and 48.0 fF.
     - Row boost_stability on the extracted transconductor: 48.8 to
       56.1 degrees, set by the NMOS loops. The PMOS loops read 74.7 to
       76.3 degrees.
   * - D7
     - The folding sinks' centroids lay 16.6 um apart, the input pair's
       farthest diffusion 14.74 um from an n-tap, the chopper's ports had
       no pin shapes, and the missing-contact patch needed an offset.
     - minor
     - Sinks in ABBAABBAAB order, 3.3 um apart, the least that ten units
       allow; a tap column on the pair's axis, 8.0 um at most; pin shapes
       on every chopper port; the patch refreshed (doc/notes/87).
     - DRC and LVS of menta_core, and the fault lvs:menta_gm.
   * - D8
     - The decimator bench never reached full scale, the reset test ignored
       its sample count, chopper_charge subtracted four rounded values, and
       the model's offset cases took the tt limits at every corner.
     - minor
     - Runs of all ones and all zeros at both ratios; the reset test fails
       on zero samples; the plate difference is found as one vector; the
       offsets were measured at every corner and the tt limits cover them
       (doc/notes/77 and 78).
     - decimator_bench (a count one bit too narrow gives a failure, in
       tests/test_decimator_bench.py), decimator_reset, core_chopper_charge
       (at most 0.00013 fC on the extracted chopper), and the about text of
       precise_error_offsets.
   * - D9
     - The readout takes 0.53 mW at ff_hot against 0.284 mW at tt, and
       the datasheet gave no maximum.
     - minor
     - The datasheet gives the power at every corner beside the typical
       figure that the specification limits.
     - Bench loop, power_mw at every corner.
   * - D10
     - Scratch transient, tt, extracted: en low 50 us, raised without rst:
       bit stuck at 1 for 18 periods.
     - moderate
     - rst high from en falling to the second strobe after en rises.
     - README and datasheet pin tables; no bench powers down.

5 Review of the Plan for Chopping, the Temperature Output and the Drawn Readout
================================================================================

The plan's sections on system-level chopping, the temperature output and the
drawn readout were reviewed before any design work on them. The fixes below
are in the plan. System-level chopping and the temperature output are built,
and C1 to C5, C7 and C8 name the rows and tests that cover them. The drawn
readout is not built yet, so C6 names the run that is planned to cover it,
and it stays listed in signoff/pending. Figures of the
chopped mode come from the model bench and the loop bench at the corner
named, with the drawn core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A chopped limit of 0.1 degree on the whole precise error fails at
       every corner, because the error that follows the signal (lag, the
       leak on the signal's own waveform) is +0.21 degree at ss_cold and
       chopping cannot remove it. A 0.5 K limit on the temperature fails
       the same way.
     - serious
     - The limit covers the offset share only: the largest distance of the
       four 3-sigma offset cases from the chopped zero-offset reading. The
       model's temperature error is printed and plotted.
     - Row chopped_offset_share (model bench, every corner, at most 0.1
       degree): 0.005 to 0.017 degree, where the same distance unchopped is
       0.14 to 0.50 degree. Fast mode runs unchopped, because at N = 64
       chopping raises the rms by more than it removes (doc/notes/93).
   * - C2
     - Four more ff_hot runs, a fully extracted top after menta.toml and
       leaves that make every run 1.4 times longer put CI near 82 minutes.
     - serious
     - The loop's own ff_hot run is the straight zero-DC case, the known
       answer moves to the top, the configurations run side by side,
       merged-finger netlists where needed, and one fully extracted run is
       timed first.
     - The chopped DC shift takes three more runs at ff_hot, with the loop
       bench's own ff_hot run as the straight zero-DC case (rows
       signed_error_ff_hot_inverted, signed_error_ff_hot_dc and
       signed_error_ff_hot_inverted_dc, goal chopped_dc_shift_deg). CI time
       is printed for each configuration by ``make test``, at most 60
       minutes on 8 cores.
   * - C3
     - The strobe edge that launches a new chop also samples bit, which is
       still q XOR the old chop there. With K = 0 at N = 64 the count moves
       by 1.05 degree at ss_hot.
     - moderate
     - At a toggle edge the decimator counts bit XOR 1, and K counts from
       that edge.
     - Row decimator_bench: every valid count in chopped and straight mode,
       at both ratios and with DROP at 2, 0 and 4, against a direct
       triangular sum of the selects that the readout used. A test case that
       counts the toggle bit without inversion fails it at DROP = 0
       (tests/cases/decimator/toggle_not_inverted.patch).
   * - C4
     - Dropping K bits after each toggle removes 2KN of weight from every
       window, so a count read as c / N^2 is low by 67.5 mu 2K / N (0.099
       degree at N = 4096 and K = 4).
     - moderate
     - Normalise by N(N - 2K).
     - Row decimator_bench checks every full-scale chopped count against
       N(N - 2 DROP). menta_temperature scales a chopped count by the
       reciprocal of (N - 2 DROP) / N, and row temperature_bench checks it
       bit-exactly against the numpy model in both modes at both ratios.
   * - C5
     - One count at N = 64 is 0.0165 degree (0.07 to 0.08 K), so a 0.02 K
       law limit over both ratios can never pass.
     - moderate
     - 0.02 K at N = 4096 and 0.05 K at N = 64.
     - Rows temperature_law_fine (at most 0.02 K, 0.0104 K) and
       temperature_law_coarse (at most 0.05 K, 0.0101 K), the RTL's
       temperature less the exact temperature of the count it was given.
       With the count's own rounding the RTL lies within 0.052 K of the
       true temperature at N = 64, printed as quantised_error_coarse_k.
   * - C6
     - LVS refuses ideal elements, and ip/menta_readout.spice holds the
       inter-block wire capacitors. With the top listed alone its schematic
       also lacks the leaf subcircuits.
     - moderate
     - Wire loads in an include that only the benches read, and the leaves
       listed as schematic-only cells of the top's configuration.
     - Planned: LVS of menta_readout in its own configuration.
   * - C7
     - Decision-dependent kickback and latch hysteresis are not cancelled by
       chopping, because q = 1 steps the integrator down in both states.
     - minor
     - The plan no longer claims them. The landed 0.0002 fC makes them
       negligible.
     - Row comparator_kickback (bench kickback, every corner).
   * - C8
     - The landed measurement rejects any window where bit 0 steps down,
       which is every bit-0 window of the inverted state.
     - minor
     - The measurement is told the state and requires the opposite pairing
       there, keeping the shifted-bit guard.
     - tests/test_measure.py and tests/test_loop_bench.py on synthetic
       records in both states, with bits shifted either way rejected in
       both. Row model_agreement_inverted reads the model on the inverted
       record at ff_hot: 0.003 degree.
