create_clock -name clk -period 2.5 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# POWER-DOWN
# pd is asserted and released with no relation to clk, and the two-stage
# synchroniser times its release, so no path from pd is checked.
set_false_path -from [get_ports pd]

# COMPARATOR OUTPUTS
# Changes of t1 to t31 through VDD/2 after the rising CLK pin edge, clock
# buffer included, on the transistor converter (decision bench, 196.875 MHz
# sine, 70 ns):
#   tt       0.867 to 1.573 ns
#   ss_cold  1.379 to 1.955 ns
#   ff_hot   0.609 to 1.124 ns
# A slice changes t after one rising edge and the encoder takes it on the
# next, so setup is held against the latest change and hold against the
# earliest. Both bounds cover every corner, and the 5 % derate, which does not
# reach an input delay, is applied to them here (1.955 x 1.05, 0.609 x 0.95).
set_input_delay -clock clk -max 2.06 [get_ports {t[*]}]
set_input_delay -clock clk -min 0.57 [get_ports {t[*]}]

# CODE OUTPUTS
set_output_delay -clock clk 0 [get_ports {code[*]}]
set_load 0.005 [get_ports {code[*]}]
