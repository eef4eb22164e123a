# final_timing.tcl --------------------------------------------------------
# OpenSTA on the routed sar_ctrl at one corner
# -------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set corner  $::env(TIMING_CORNER)

# -------------------------------------------------------------------------
# Design at one corner
# -------------------------------------------------------------------------
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db   $results/6_final.odb
read_sdc  $::env(TIMING_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Unconstrained endpoints, unclocked registers and loops are listed
# between the markers, where the report reader expects nothing.
puts "corner $corner"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# -------------------------------------------------------------------------
# Slack
# -------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# -------------------------------------------------------------------------
# Power
# -------------------------------------------------------------------------
# Conversions run back to back in fast mode. Over one conversion the 66
# registers make about 87 transitions in 16 cycles, 0.08 per register and
# cycle. That is set on every pin other than clocks and inputs, because
# OpenSTA propagates no activity around the cycle counter's own loop.
# start and rst_n stay high, lownoise low, and decision is a fresh bit in
# 10 of 16 cycles (0.31 transitions per cycle).
if {$corner eq "typical"} {
    set_power_activity -global -activity 0.08 -duty 0.5
    set_power_activity -input_ports [get_ports {start rst_n}] -activity 0.0  -duty 1.0
    set_power_activity -input_ports [get_ports lownoise]      -activity 0.0  -duty 0.0
    set_power_activity -input_ports [get_ports decision]      -activity 0.31 -duty 0.5
    report_power -digits 4
}
