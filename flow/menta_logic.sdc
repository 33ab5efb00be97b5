# ---------------------------------------------------------------------------
# menta_logic.sdc      strobe clock and port timing of menta_logic
# ---------------------------------------------------------------------------

current_design menta_logic

# Clock
# Every register takes the falling edge of strobe. The readout runs strobe
# at 85 kHz, far slower than the 100 ns period timed here.
set period 100.0
create_clock -name strobe -period $period [get_ports strobe]
set_clock_uncertainty 0.2 [get_clocks strobe]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs
# The comparator sets bit_in after the rising edge of strobe, so input paths
# get half a period to the falling edge. In the readout strobe is high for
# 1.47 us. osr_sel, chop_en, trim and rst_n are timed the same way.
set inputs [list [get_ports bit_in] [get_ports osr_sel] [get_ports chop_en] [get_ports trim*] \
                 [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay [expr {0.2 * $period}] -clock strobe $inputs

# A toggle of chop reaches bit_in through the readout's XOR at the same
# falling edge that samples bit_in, which must still take the old value.
# Hold is checked with bit_in moving right at that edge.
set_input_delay -min 0.0 -clock strobe -clock_fall -add_delay [get_ports bit_in]

# Outputs
# The count and the temperature are read one strobe period after the
# falling edge that sets them. chop leaves by the same edge and must settle
# at the readout's gates while both references are high, so it gets the
# same budget.
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock strobe -clock_fall [all_outputs]
