# risa_logic at the converter's clock, loading on its falling edge
create_clock -name clk -period 1000 [get_ports clk]

# code settles within the 1-of-N valid time and the encoder after the sampling edge
set_input_delay -clock clk -max 150 [get_ports {code[*]}]
set_input_delay -clock clk -min 2 [get_ports {code[*]}]

# the receiving block takes d and valid at the next rising edge
set_output_delay -clock clk -max 100 [get_ports {d[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {d[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and pd are asynchronous. At the first edge after their release only bit 0 of the count
# can change, so a release close to that edge at most delays valid by one load.
set_false_path -from [get_ports {rst_n pd}]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
