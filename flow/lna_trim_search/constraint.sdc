# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the trim search
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set controller_inputs [get_ports {start sample load code_in[*]}]
set async_inputs      [get_ports {rst_n above}]
set trim_outputs      [get_ports {trim[*]}]
set status_outputs    [get_ports {busy done pinned_low pinned_high}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $controller_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $async_inputs

# trim bits drive the DAC's static inverters and bit switches and the wire
# to the macro (about 6 fF of gate)
set_load 0.020 $trim_outputs
set_load 0.010 $status_outputs

# ----------------------------------------------------------------------------
# Port budgets, counted from the mean clock arrival at the registers
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 3.0 $controller_inputs
set_input_delay  {*}$outside -min 0.3 $controller_inputs
set_output_delay {*}$outside -max 3.0 [concat $trim_outputs $status_outputs]
set_output_delay {*}$outside -min 0.0 [concat $trim_outputs $status_outputs]

# The detector's decision and the reset release are asynchronous and enter
# through two-flop synchronisers. They are given the clock only so that every
# input has one, and the bound of half a period to the first stage replaces
# it. Their paths have no hold check.
set_input_delay  {*}$outside 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
