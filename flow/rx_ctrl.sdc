current_design rx_ctrl

# CLOCK
# The tester runs TCK at 50 MHz or more. It is constrained at 100 MHz, twice that rate, so a faster tester
# setting still meets timing.
set clk_period 10.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]
set_clock_transition 0.2 [get_clocks tck]

# TESTER PORTS
# The tester drives and strobes against its own TCK edge at the pin, so the budgets count from the clock
# port and the tree's latency is charged to the block.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 3.0 -clock tck [get_ports cfg_code*]
set_input_delay -min 1.0 -clock tck [get_ports cfg_code*]
set_output_delay -max 3.0 -clock tck [all_outputs]
set_output_delay -min 0.0 -clock tck [all_outputs]

# COMPARATOR
# The comparator is clocked by TCK inverted at the pin and holds DECIDE from a few ns after TCK falls until
# the next fall, so DECIDE is launched by the falling edge and sampled at the rise.
set_input_delay -max 3.0 -clock tck -clock_fall [get_ports decide]
set_input_delay -min 0.0 -clock tck -clock_fall [get_ports decide]

# ASYNCHRONOUS INPUTS
# RST_N, TEST_EN and ADAPT_EN each pass a two-register synchroniser, so they carry no hold check. One period
# bounds their wire and buffer delay to the first stage.
set_input_delay 0.0 -clock tck [get_ports {rst_n test_en adapt_en}]
set_false_path -hold -from [get_ports {rst_n test_en adapt_en}]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {rst_n test_en adapt_en}]

set_max_fanout 8 [current_design]
