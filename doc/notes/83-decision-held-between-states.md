# 83 Decision held between its states in the loop bench

## Failure

The loop bench at ss_hot with mismatch sample 3 (`signoff run signoff/menta.toml`, drawn core extracted, the other blocks as schematics, after the input chop's XOR gates were added to menta_driver and menta_refsel) stopped in the measurement: "bits are not paired with their steps in state chop 0: window 79 has bit 1 and steps by 0.003612 (9 such windows)". Adding the XOR gates changes the order of the mismatch draws, so sample 3 is a different realization from the one of earlier runs.

In every such window bit was 1 while strobe was high and fell to 0 at the falling edge of strobe, so the window ran on ref_lo while a decimator sampling at that edge would count 1. A rerun of the same sample with the comparator's nodes written out showed the cause. In the failing windows the StrongARM stayed with both sides at 0.705 and 0.708 V for the whole 1.47 us of the strobe, so set_n and clear_n were both low and q and qb both high. At the falling edge the precharge raised side1 first and the SR latch settled to 0. In a good window of the same run (period 90) side1 fell to 0 and side2 rose to vdd within the edge.

These windows started with the integrator within microvolts of the comparator's threshold. Such an input regenerates slowly, and the bench lets the time step grow to 40 ns while strobe is high. Once the step exceeds a few regeneration time constants, gear integration damps the unstable mode instead of letting it grow, so the simulator holds the latch at its balance point. A real latch resolves within nanoseconds. The comparator bench with a 0.2 ns step limit (benches/comparator_hold.sp, inputs from 0.5 to 20 mV ramped through zero to 20 to 40 mV on the other side while strobe is high) showed no change of q at the falling edge in 30 mismatch samples at ss_hot.

## Fix

benches/loop_run.spice holds an unconnected PWL source whose corners repeat every period and force steps of 0.1 ns for 2 ns after the rising edge of strobe, growing to 2 ns over the next 6 ns. This adds about 30 time points per period. The spacing was then widened to 0.2 ns, the step limit of the comparator bench, which adds about 16 points per period. At ss_hot the nominal run, the inverted state and the three mismatch samples read +0.1722, +0.1818, 0.1375, 0.1914 and 0.3047 degree with either spacing, and their records have 6 to 7 % fewer points with the wider one.
