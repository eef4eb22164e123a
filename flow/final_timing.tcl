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
puts "limits begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "limits end"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
