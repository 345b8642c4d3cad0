# Hodra sequencer constraints
source $::env(HODRA_SIGNOFF_SDC)

set period 3906.25
set port_budget [expr {0.2 * $period}]
set inputs [get_ports {rst_n long member[*] freeze}]
set outputs [all_outputs]

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The outputs drive the kit buffer cells that feed the analog switches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Port budgets
# rst_n is timed as a clocked input, so its release gets recovery and removal checks.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0 $outputs
