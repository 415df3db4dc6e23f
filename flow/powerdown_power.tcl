# Run by benches/flow.py in openroad on the routed search, with FAST_LIB,
# RESULTS (the flow's results folder) and REPORT set.

read_liberty $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# POWER-DOWN
# pd and rst_n high and the free clock running. The gate holds the search's
# clock low, and every other net holds its value. A case analysis on the
# gate's output crashes OpenSTA's power report, so the clock is stopped there
# by disabling the gate's clock arc instead.
set_case_analysis 1 [get_ports pd]
set_case_analysis 1 [get_ports rst_n]
set_disable_timing [get_cells clock_gate] -from CLK -to GCLK
set_power_activity -input -activity 0.0
set_power_activity -global -activity 0.0

report_power -digits 6 > $::env(REPORT)
