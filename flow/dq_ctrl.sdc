# dq_ctrl timing constraints
set clk_period 8.0
set fb_period 3.636

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The fb count crosses into clk as a Gray code and the watchdog's toggle and
# acknowledge as single bits, each through a two-flop dq_sync. We bound every
# crossing to one fb period of wire and logic, so that at most one Gray bit is
# in flight when clk samples, and leave hold to the synchronisers. The path
# from ref_lost to the lock port, which drops lock while clk is stopped, is
# bounded the same way.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Host register port, synchronous to clk
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk -max [expr 0.4 * $clk_period] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# The comparator decides on clk's falling edge, so dec has the low half
# period less the comparator's own delay.
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports dec]

# vmon's flags can move about 124 ps after a rising clk at the fast corner,
# when the pump kicks vctrl, and settle within a quarter period.
set_input_delay -clock clk -max [expr 0.25 * $clk_period] [get_ports {low high}]
set_input_delay -clock clk -min 0.12 [get_ports {low high}]

# rst_n is asserted asynchronously and released through a dq_sync in each
# domain, so it keeps only a bound of one clk period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
set_output_delay -clock clk -max [expr 0.25 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
