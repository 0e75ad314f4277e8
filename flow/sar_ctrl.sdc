current_design sar_ctrl

set clk_period 41.667

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# The latch clock is gated inside the block. A combinational generated clock
# on the port keeps its latency on the clock path through the AND gate, and
# not through the enable latch.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# The falling-edge registers and the DOUT clock gates take CLK through two kit
# inverters inside the block. The timer propagates clk through them, so their
# outputs need no clock of their own.

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# The clock reaches the block through a kit buffer fed from 50 ohm with 1 ns edges
set_driving_cell -lib_cell sg13g2_buf_2 -pin X -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n start}]

# LOADS
# Kit cell inputs in the analog core plus about 5 fF of route to them. The core
# leaves dacn unused, so only a short stub hangs on it.
set_load 0.009 [get_ports {sample cmp_clk}]
set_load 0.008 [get_ports cmp_en]
set_load 0.013 [get_ports {dacp[9] dacp[4]}]
set_load 0.010 [get_ports {dacp[8] dacp[7] dacp[6] dacp[5] dacp[3] dacp[2] dacp[1] dacp[0]}]
set_load 0.002 [get_ports dacn*]
set_load 0.010 [get_ports {dout* valid}]

# INPUTS
# The latch output moves only after a CMP_CLK rising edge, within the 5 ns
# resolve time at the slow corner plus the kit buffers on either side.
set_input_delay -clock cmp_clk -max 6.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.2 [get_ports cmp]

# Reset release and start come from registers on the rising edge outside the block
set_input_delay -clock clk -max 5.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n start}]

# OUTPUTS
# SAMPLE and the DAC bits leave on a falling edge and must settle before the
# latch fires on the next CMP_CLK rising edge. The DAC driver and the array get
# 15 ns of that half period.
set_output_delay -clock cmp_clk -max 15.0 [get_ports {sample dacp* dacn*}]
set_output_delay -clock cmp_clk -min 0.0 [get_ports {sample dacp* dacn*}]

# The preamp enable rises on the rising edge a clock before the first comparison
# and falls on the falling edge of the last decision. Like the DAC bits, it is
# held within 15 ns of an edge.
set_output_delay -clock cmp_clk -max 15.0 [get_ports cmp_en]
set_output_delay -clock cmp_clk -min 0.0 [get_ports cmp_en]

# The result is read by registers on the rising edge outside the block, half a
# clock after it changes. 10 ns of that is kept for the route and their setup.
set_output_delay -clock clk -max 10.0 [get_ports {dout* valid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout* valid}]
