current_design unazca_ctrl

create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Stage A's comparators strobe just after the rising edge and hold their decision in an sr latch
# until the next strobe, and the controller reads it at the falling edge. Stage B does the same a
# half cycle later.
set_input_delay -clock clk -max 100 [get_ports {HIA LOA}]
set_input_delay -clock clk -min 0 [get_ports {HIA LOA}]
set_input_delay -clock clk -clock_fall -max 100 [get_ports {HIB LOB}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {HIB LOB}]

# tester pins and reset release
set_input_delay -clock clk -max 100 [get_ports {HALT FORCE[*] RST_N}]
set_input_delay -clock clk -min 0 [get_ports {HALT FORCE[*] RST_N}]

set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
