# Trim search constraints

current_design trim_search

# Clock of 1 MHz, rising edges used
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Port drivers and loads
# A buf_2 drives every input, and every output drives 20 fF, FLAG's own port load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Tester inputs
# start, level_ready and rst_n come from the tester's registers on the same clock and settle
# within 10 % of the period.
set tester_inputs [get_ports {start level_ready rst_n}]
set_input_delay -clock clk -max [expr {0.10 * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# FLAG from the falling edge
# FLAG changes within 120 ns of the falling edge (20 ns plus the decision time) and is read at the
# next rising edge.
set_input_delay -clock clk -clock_fall -max 120.0 [get_ports flag]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports flag]

# TRIM and HYST_EN to the falling edge
# CODE and HYST_EN settle 50 ns before the falling edge after the rising edge that set them, and
# hold until FLAG is valid 120 ns after it.
set macro_outputs [get_ports {code[*] hyst_en}]
set_output_delay -clock clk -clock_fall -max 50.0 $macro_outputs
set_output_delay -clock clk -clock_fall -min -120.0 $macro_outputs

# Tester outputs
# The tester's registers take these at the next rising edge, and its logic before them is given
# 10 % of the period.
set tester_outputs [get_ports {level_req level_low busy done reject}]
set_output_delay -clock clk -max [expr {0.10 * $clk_period}] $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
