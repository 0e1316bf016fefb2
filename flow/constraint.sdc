# moire-trip: the trim-search logic's constraints (doc/design.md, "Trim and FLAG timing at the
# ports"). Times in ns, capacitances in pF (the sky130hd Liberty's units).

current_design trim_search

# The macro's CLK: 1 MHz, 50 % duty; the FSM runs on its rising edges.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate, early and late, on cells and nets (sign-off's closing notes).
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drivers and loads at the ports: the chip's logic drives the inputs (a buf_2, as the tester's
# registers and the clock's last buffer); every output drives one standard-cell input and its
# wire (FLAG's own port load, 20 fF, taken for TRIM, HYST_EN and the tester's inputs alike).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# start, level_ready and rst_n come from the tester's registers on the same clock: they change
# at the rising edge, and settle within 10 % of the period.
set tester_inputs [get_ports {start level_ready rst_n}]
set_input_delay -clock clk -max [expr {0.10 * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# FLAG changes only after the macro's decision at the falling edge: from that edge (about 500 ns
# after the rising edge) to 20 ns plus the decision time after it (about 620 ns). It is read at
# the next rising edge.
set_input_delay -clock clk -clock_fall -max 120.0 [get_ports flag]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports flag]

# CODE (the macro's TRIM) and HYST_EN must settle 50 ns before the falling edge after the rising
# edge that set them (within 450 ns), and hold through that falling edge's decision (FLAG valid
# 120 ns after it, so the decision is over by then).
set macro_outputs [get_ports {code[*] hyst_en}]
set_output_delay -clock clk -clock_fall -max 50.0 $macro_outputs
set_output_delay -clock clk -clock_fall -min -120.0 $macro_outputs

# level_req, level_low, busy, done and reject go to the tester's registers, which take them at
# the next rising edge; the tester's logic before those registers is given 10 % of the period.
set tester_outputs [get_ports {level_req level_low busy done reject}]
set_output_delay -clock clk -max [expr {0.10 * $clk_period}] $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
