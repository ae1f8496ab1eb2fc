# Constraints of the calibration logic

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The outputs each drive a sg13g2_buf_1 and a few fF of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp]
set_load 0.01 [all_outputs]

# Comparator decision
# The latch is strobed at the rising edge of clk and its SR stage holds the decision for the
# falling edge, half a period later. The decision comes inside the latch window, which closes
# about 1.2 ns after the rising edge at ss_cold.
set_input_delay -clock clk -max 2.0 [get_ports comp]
set_input_delay -clock clk -min 0.2 [get_ports comp]

# Trim code and enables
# They change on the falling edge and must settle within 4 ns, so the DAC and the strobe gate
# are ready well before the next rising edge.
set_output_delay -clock clk -max [expr {$clk_period / 2 - 4.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Reset
# rst_n is released early in the high phase of clk (a fifth of a period in the benches), so we
# time it as an input against clk rather than as a false path, to keep recovery and removal checked.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
