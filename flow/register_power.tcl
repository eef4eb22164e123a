# register_power.tcl ------------------------------------------------------
# OpenSTA's clock energy of one register per Liberty view
# -------------------------------------------------------------------------

set period 31.25

read_liberty $::env(REGISTER_LIBERTY)
read_verilog $::env(REGISTER_NETLIST)
link_design  one_register

# The clock's 20 to 80% slew of 0.06 ns matches the ramp of
# benches/register_energy.sp. Q carries the deck's 5 fF.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.06 [get_ports clk]
set_clock_transition 0.06 [all_clocks]
set_load 0.005 [get_ports q]

puts "corner typical"
puts "tables $::env(REGISTER_TABLES)"
puts "period_ns $period"

# -------------------------------------------------------------------------
# D and Q held low, then high
# -------------------------------------------------------------------------
foreach {state duty} {low 0.0 high 1.0} {
    set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
    set_power_activity -input_ports [get_ports d]     -activity 0.0 -duty $duty
    set_power_activity -pins [get_pins register/Q]    -activity 0.0 -duty $duty
    puts "state $state"
    report_power -instances [get_cells register] -digits 6
}
