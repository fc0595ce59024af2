# sar_control constraints

set clk_period 100.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires by 5 %, on data and clock paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every input is driven as in the benches. The phase driver's delay cells
# present 40 to 50 fF of gate each, and data and done go to the chip's logic.
set phase_outputs [get_ports {phi_z phi_s phi_c phi_ser comp_en trim_en dac1[*] dac2[*]}]
set chip_outputs [get_ports {data[*] done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 $phase_outputs
set_load 0.02 $chip_outputs

# Comparator decision
# The comparator evaluates after CLK falls and settles by about 55 ns after the
# rising edge at slow_cold. Its latch holds the result while CLK is high, so it
# never changes before the falling edge.
set_input_delay -clock clk -max 55.0 [get_ports decision]
set_input_delay -clock clk -min 50.0 [get_ports decision]

# Chip inputs
# en and slow_sample come from registers of the chip's logic on the same clock,
# which gets half the period for them. The hold check takes no credit for that
# logic, because the skew between the chip's clock and this pin is unknown.
set_input_delay -clock clk -max 50.0 [get_ports {en slow_sample}]
set_input_delay -clock clk -min 0.0 [get_ports {en slow_sample}]

# Reset
# The release is taken from the chip's reset synchroniser on the same clock,
# with the budget of en, so recovery and removal stay timed. The assertion
# clears every register at once whatever the clock does, so paths that start
# at its falling edge are false.
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_false_path -fall_from [get_ports rst_n]

# Outputs to the phase driver
# These take effect early in the 50 ns that CLK is high: the phase driver adds
# up to 7.9 ns (D3 at slow_cold) and DAC1 settles in the rest. Each output must
# therefore be valid 10 ns after the rising edge at the pin.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs

# Outputs to the chip
# The chip's registers take data and done at the next edge, after half the
# period of their own logic.
set_output_delay -clock clk -max 50.0 $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs
