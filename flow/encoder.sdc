source $::env(ENCODER_INPUT_DELAYS)

create_clock -name clk -period 50 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator outputs
# the comparators decide on the rising edge of CLKI (this clk pin) and hold until the next one, so the
# delays measured on the transistors count from that edge while the registers capture on the falling edge
set comparators [get_ports {fine[*] coarse[*] under over}]
set_input_delay -clock clk -max $comparator_delay_max $comparators
set_input_delay -clock clk -min $comparator_delay_min $comparators

# code is sampled outside on the next rising edge, which leaves half the period to the pads and the board
set_output_delay -clock clk -max 25 [get_ports {code[*]}]
set_output_delay -clock clk -min 0 [get_ports {code[*]}]

# rst_n comes from outside with no relation to clk, and the first codes after its release are not used.
# Only the reset net keeps a bound, a fifth of the period from the port.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
# no removal check on the asynchronous release
set_false_path -hold -from [get_ports rst_n]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
