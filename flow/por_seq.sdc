# Timing constraints of por_seq, read by the ORFS flow (flow/config.mk) and by flow/sta.tcl.
#
# Core clock: the image sensor's 24 MHz master clock (41.67 ns), which the RTL's defaults
# assume. The whole-monitor ngspice bench runs the logic at 1 MHz, far slower.
set ng_period 41.667
create_clock -name clk -period $ng_period [get_ports clk]

# After the tree is built (flow/post_cts.tcl, flow/sta.tcl) the clock is propagated.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets, early and late (the specification's timing derate)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven like a buffer of the core, loaded like a few core inputs
set ng_inputs [get_ports {vdd_por rstn_1v8 vcc_ok vdd_ok enbl vcc_en flag_clr}]
set ng_async  [get_ports {vdd_por rstn_1v8 vcc_ok vdd_ok enbl vcc_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $ng_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 12 [current_design]

# flag_clr comes from a flop of the core on this clock; the outputs go to the core's flops
# (core_rst_n to its reset synchronisers). Each side gets 40% of the period.
set_input_delay -clock clk -max [expr {0.4 * $ng_period}] [get_ports flag_clr]
set_input_delay -clock clk -min 0.2 [get_ports flag_clr]
set_output_delay -clock clk -max [expr {0.4 * $ng_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs: the monitor's down-shifted levels, VCC_EN and the power-on pulse feed
# two-flop synchronisers (and the release chain's asynchronous reset). They have no hold
# relation to the clock; they keep a bound of half a period, so that an edge reaches every
# flop of its synchroniser, and of the release chain, well inside one period.
set_input_delay -clock clk 0.0 $ng_async
set_max_delay -ignore_clock_latency [expr {0.5 * $ng_period}] -from $ng_async
set_false_path -hold -from $ng_async
