current_design selkie_vernier_ctrl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# CONVERSION RESULT FROM THE MACRO
# The macro's start input is this clock at the port. q holds at least 0.31 ns after the launch edge
# (ff_105C_1v89, extracted). The latest done toggle came 12.59 ns after launch (ss_n20C_1v71,
# extracted, interval beyond full scale, clean-clone sign-off run of commit 94567da), and 0.9 ns on
# top of it covers a slower die under mismatch.
set macro_inputs [get_ports {q[*] done}]
set_input_delay -clock clk -min 0.31 $macro_inputs
set_input_delay -clock clk -max 13.5 $macro_inputs

# INPUTS FROM REGISTERS ON CLK
# A fifth of the period covers the sending register's clock-to-q and the wire, and 0.1 ns its fastest clock-to-q.
set register_inputs [get_ports {enable trim_in[*] rst_n}]
set_input_delay -clock clk -min 0.1 $register_inputs
set_input_delay -clock clk -max 4.0 $register_inputs

# OUTPUTS TO THE MACRO
# arm is launched on the falling edge and must settle at both conditioners 2 ns ahead of the next launch edge.
set_output_delay -clock clk -min 0.0 [get_ports arm]
set_output_delay -clock clk -max 2.0 [get_ports arm]
# trim moves only while arm is low, and 2 ns keeps its switching at the mirror legs off the launch edge.
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]
set_output_delay -clock clk -max 2.0 [get_ports {trim[*]}]

# OUTPUTS TO REGISTERS ON CLK
# A fifth of the period is left for the wire and the receiving register's setup.
set register_outputs [get_ports {code[*] valid underflow overflow late}]
set_output_delay -clock clk -min 0.0 $register_outputs
set_output_delay -clock clk -max 4.0 $register_outputs
