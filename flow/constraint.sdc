# ------------------------------------------------------------------------------
# constraint.sdc  Test port timing of trim_ctrl
# ------------------------------------------------------------------------------
# Units are ns and pF, as in the kit's Liberty.

# clocks
# t_le is a second clock on the same 20 ns grid as t_clk. The tester raises
# t_le at least 5 ns after the last rising t_clk of a frame and lowers it at
# least 5 ns before the next rising t_clk, which the waveform {5 15} bounds.
# Every crossing (frame and count into the register file, the frame toggle
# back into the counter) is therefore timed, with no exception.
# The platform reads the synthesis target from the name clk_period.
set clk_period 20.0
create_clock -name t_clk -period $clk_period [get_ports t_clk]
create_clock -name t_le  -period $clk_period -waveform {5.0 15.0} [get_ports t_le]

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {t_clk t_le t_data rst_n}]
set_load 0.010 [all_outputs]

# inputs
# The tester changes t_data and releases rst_n 1 to 4 ns after falling t_clk.
set_input_delay -clock t_clk -clock_fall -max 4.0 [get_ports {t_data rst_n}]
set_input_delay -clock t_clk -clock_fall -min 1.0 [get_ports {t_data rst_n}]

# outputs
# The codes are budgeted to settle at the level shifters 5 ns before the
# next rising t_le.
set_output_delay -clock t_le -max 5.0 [all_outputs]
set_output_delay -clock t_le -min 0.0 [all_outputs]
