current_design jundac_logic

source /opt/signoff/sdc.tcl

set period 20.0
set clock_port [get_ports {inputs[8]}]
set reset_port [get_ports {inputs[9]}]
# D[7:0] and EN
set data_ports {}
foreach bit {0 1 2 3 4 5 6 7 10} {
  lappend data_ports [get_ports "inputs\[$bit\]"]
}

create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# core logic of the microcontroller on one side, thirteen level shifters on the other
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $data_ports
set_input_delay {*}$outside -min 0.5 $data_ports
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is asserted and released with no relation to CLK, so only its delay to the registers is bounded
set_input_delay 0.0 -clock clk $reset_port
set_max_delay 10.0 -ignore_clock_latency -from $reset_port
set_false_path -hold -from $reset_port
