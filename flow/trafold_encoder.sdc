# Trafold encoder constraints

current_design trafold_encoder

# Sample clock
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.2 [all_inputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decisions
# The SR latches settle 0.15 ns (CLK pin to latch clock) plus 1.5 ns (latch and SR latch)
# after the rising edge. The 2 ns setup margin at the falling-edge capture is added to the
# maximum delay, so positive slack keeps it. They hold until the next rising edge.
set decisions [get_ports {fine[*] coarse[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $decisions
set_input_delay -clock clk -max 3.65 $decisions
set_input_delay -clock clk -min 0.0 $decisions

# Reset
# RST_N is assumed to be released by a register of the host on a rising edge of CLK, and to
# arrive within 2 ns.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Encoder budget
# The decode runs from the falling-edge capture to the output register. The budget gives it
# 4 ns of the 5 ns half period, so 1 ns of that half period is held back as uncertainty.
set_clock_uncertainty -setup 1.0 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# Output code
# DOUT must be valid 4 ns after the rising edge that registers it.
set_load 0.02 [get_ports {dout[*]}]
set_output_delay -clock clk -max 6.0 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]
