# ---------------------------------------------------------------------------
# restore_seq.sdc  constraints of the restore sequencer
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# Fastest wake-up clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set inputs  [get_ports {rst_n sense_q}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Both inputs leave flops on clk. rst_n is released by the wake-up logic and
# sense_q comes from the capture flop. The outputs feed the select drivers,
# the SEN timer and the users of the shadow register within one cycle of
# clk. Every budget counts from the mean clock arrival.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
