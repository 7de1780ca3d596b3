# ----------------------------------------------------------------------
# constraint.sdc  sequencer timing constraints
# ----------------------------------------------------------------------
current_design fritone_seq

# Clock
set period_ns 30517.578
create_clock -name clk32k -period $period_ns [get_ports clk32k]
set_clock_uncertainty 0.25 [get_clocks clk32k]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Pins
# The pins are driven with 5 ns edges, past the 1.5 ns of the cells'
# tables, so the input buffers' delays are extrapolated and those four
# pins are listed as slew violators. The transistor benches carry the
# real edges.
set_input_transition 5 [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# EN and the bias-valid level clear both flops at once and are released
# through the two stages, and cmp reaches WAKE through one gate with no
# clock, so none of them has a timed path to a flop.
set_false_path -from [get_ports {en valid}]
set_max_delay 100 -from [get_ports cmp] -to [get_ports wake]

# Outputs
# READY and WAKE drive asynchronous analog and SoC loads, so they are
# bounded like cmp, with no hold requirement.
set_max_delay 100 -to [get_ports {ready wake}]
