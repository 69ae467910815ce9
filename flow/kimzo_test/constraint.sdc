current_design kimzo_test

set clk_period 100.0
set io_budget [expr {0.2 * $clk_period}]
set stream_ports [get_ports {dout1 dout2 dout3}]
set control_ports [get_ports {rst_n test_en}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the mean clock arrival at the registers
# a minimum of 0 gives the registers on the far side no clock-to-output or hold time of their own
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# 20 ns covers the streams, which change within 15 ns of the rising edge (Kimzo architecture, Timing)
set_input_delay {*}$outside -max $io_budget $stream_ports
set_input_delay {*}$outside -min 0.0 $stream_ports

# 20 ns for reset release and the enable, which come from microcontroller registers on clk
set_input_delay {*}$outside -max $io_budget $control_ports
set_input_delay {*}$outside -min 0.0 $control_ports

# 20 ns left for the route to the microcontroller's registers and their setup
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
