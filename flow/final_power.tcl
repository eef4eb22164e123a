# final_power.tcl ---------------------------------------------------------
# OpenSTA power of the routed sar_ctrl from simulated activity
# -------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set period  $::env(POWER_PERIOD_NS)

read_liberty $::env(POWER_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(TIMING_SDC)
read_spef    $results/6_final.spef

# The low-noise activity runs at 8 MHz. The clock is defined again at the
# simulated period, because read_vcd warns when the two differ.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]

puts "corner typical"
puts "mode $::env(POWER_MODE)"
puts "tables $::env(POWER_TABLES)"
puts "period_ns $period"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# -------------------------------------------------------------------------
# Block
# -------------------------------------------------------------------------
set die [ord::get_die_area]
puts "die_um [expr {[lindex $die 2] - [lindex $die 0]}] [expr {[lindex $die 3] - [lindex $die 1]}]"
puts "registers [llength [all_registers -cells -edge_triggered]]"

# -------------------------------------------------------------------------
# Activity and power
# -------------------------------------------------------------------------
# Every pin of the routed netlist must take its activity from the VCD.
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
puts "annotation begin"
report_activity_annotation -report_unannotated
puts "annotation end"
report_power -digits 4
