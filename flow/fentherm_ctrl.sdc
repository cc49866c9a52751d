# Constraints of fentherm_ctrl

# Clocks
# clk is the host's interface clock, 50 MHz at most. clk_ref runs at 0.8 to
# 2.5 MHz by the specification, and clk_ptat at up to about three times
# clk_ref, 7.5 MHz. We time the rings at 400 ns, the fastest reference ring,
# and at 100 ns, a third above the fastest PTAT ring. Their domains hold only
# small counters, and a tighter bound would buy nothing.
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name clk_ref -period 400.0 [get_ports clk_ref]
create_clock -name clk_ptat -period 100.0 [get_ports clk_ptat]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Crossings
# The three clocks are asynchronous to one another. The design crosses them
# only through two-flop synchronisers, which make lint checks after synthesis,
# or with data that has been still for several cycles, so no path between them
# is timed.
set_clock_groups -name crossings -asynchronous -group clk -group clk_ref -group clk_ptat

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The host drives en, win_sel and rst_n from its own clk edge and samples
# count and data_valid on the next one, and en_a to the analog core gets the
# same budget. We leave 40% of the period on each side to the host's flops and
# the wiring between, and give the controller the other 60%, clock insertion
# delay included. The minimum delays of zero allow the host to change an input
# right at its clock edge and to sample with no hold time.
set period [get_property [get_clocks clk] period]
set inputs [get_ports {en win_sel rst_n}]
set outputs [get_ports {count[*] data_valid en_a}]
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
