# ============================================================================
# sequencer.sdc            Timing constraints of the sequencer
# ============================================================================

current_design sequencer

set period       7812.5
set io_budget    [expr {0.2 * $period}]
set async_inputs [get_ports {act por_n cf[*] c0[*]}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drivers, loads and limits
# The outputs drive the level shifters of the phase drivers and the pins of
# the macro, about 20 fF each with their wires.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]
set_max_fanout 12 [current_design]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Asynchronous inputs
# ACT enters the two-stage synchroniser, and por_n clears the registers at
# any time. CF and C0 change in the microcontroller's clock domain. They are
# sampled at edge 0 and compared with the pins again at edge 1, and a code
# loads only when the two agree, so an arrival near an edge defers the load
# by a pair and cannot mix codes. The zero input delay only makes these
# ports startpoints. A bound of 20 ns to the first registers replaces the
# setup and recovery checks and keeps the skew among the seven code pins far
# below one CLK cycle, which the agreement needs. The hold and removal
# checks are dropped because an asynchronous edge has no hold window.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0        [all_outputs]
