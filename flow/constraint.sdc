# ------------------------------------------------------------------------------
# constraint.sdc   Serial clock, port delays and derate of the register
# ------------------------------------------------------------------------------

# 20 MHz is a usual rate for a tester's serial port, and it loads a six-bit
# frame in 0.3 us with wide margins at the slow corner.
set period 50.0
create_clock -name sclk -period $period [get_ports sclk]

# Hold compares an edge with itself, so it takes a small margin and no jitter.
set_clock_uncertainty -setup 0.25 [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sclk rst_n sdi le stored[*]}]

# The code outputs drive the gate drivers of the trim strings, about 10 fF
# each, and 20 fF leaves room for the wire to them.
set_load 0.02 [get_ports {code[*]}]
set_load 0.02 [get_ports sdo]

# ------------------------------------------------------------------------------
# Serial port and reset
# ------------------------------------------------------------------------------

# The tester changes sdi, le and rst_n on the falling edge, half a period
# ahead of the register, and samples sdo on the next rising edge.
set_input_delay  -clock sclk -clock_fall -max 5.0 [get_ports {sdi le rst_n}]
set_input_delay  -clock sclk -clock_fall -min 0.0 [get_ports {sdi le rst_n}]
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0  [get_ports sdo]

# ------------------------------------------------------------------------------
# Stored code and code outputs
# ------------------------------------------------------------------------------

set_input_delay  -clock sclk -max 10.0 [get_ports {stored[*]}]
set_input_delay  -clock sclk -min 0.0  [get_ports {stored[*]}]
set_output_delay -clock sclk -max 10.0 [get_ports {code[*]}]
set_output_delay -clock sclk -min 0.0  [get_ports {code[*]}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
