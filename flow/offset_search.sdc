# The flow reads this file at the floorplan and again once the clock tree is
# built (post_cts.tcl).

current_design offset_search

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# a kit buffer and its wire, in pF
set_max_fanout 8 [current_design]

# PORTS
# Budgets count from the mean clock arrival at the registers, that is from
# the ideal clock before the tree and from a reference register after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {decision rst_n}]
set outputs [get_ports {code[*] strobe done}]

# decision settles within 4 ns of the edge that raises strobe (2 ns of output
# budget, 2 ns in the comparator), and the search reads it two cycles later.
# rst_n comes from the power-up reset through kit buffers.
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
