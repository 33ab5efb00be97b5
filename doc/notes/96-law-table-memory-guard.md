# 96 The law table stops synthesis at the memory guard

## 1 Failure

The first run of `make flow` on menta_logic with the generated law package (64 segments, straight lines, 21-bit coefficients) stopped in synthesis. Yosys turned the case statement of `menta_law_pkg::coefficient` into one inferred memory of 256 rows by 21 bits, 5,376 bits, and the flow's check refused it against its default SYNTH_MEMORY_MAX_BITS of 4,096 ("Synthesized memory size 4096 exceeds SYNTH_MEMORY_MAX_BITS"). A run with a scratch table of 8 cubic segments had passed the same step, because its memory was smaller.

## 2 Cause

The guard is there to catch a RAM that would otherwise be built of flip-flops. The coefficient table is a ROM indexed by {segment, power}, with rows for every power of every segment, so its size is 2^(SEGMENT_BITS + 2) rows whatever the order. Its contents are constant, and Yosys maps it to gates, so it costs no flip-flop.

## 3 Fix

flow/config.mk sets SYNTH_MEMORY_MAX_BITS to 8,192 with the reason beside it. The RTL and the generated package are unchanged. The run that followed passed every step with no routing or antenna violation, a worst slack of 1.005 ns at the slow corner (hold, 6.048 ns setup) and 0.181 ns at the fast corner (hold), and 2,836 logic cells in 25,691 um2 (`python3 -m menta.flow_bench build/flow`, 16 minutes on two cores). A table of 128 segments, or of coefficients wider than 32 bits at 64 segments, would need the guard raised again.
