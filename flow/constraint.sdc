# ============================================================================
# constraint.sdc
# Timing constraints of the calibration logic
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The macro drives every input from a buffer and loads each output with a
# short wire and a gate.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The sense decisions settle within the read's access time after the edge.
# The reset release gets a core register's output budget, because it is
# checked at the falling-edge cal register half a period later.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 [get_ports {dec[*]}]
set_input_delay  {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay  {*}$outside -min 0.0 [get_ports {rst_n dec[*]}]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
