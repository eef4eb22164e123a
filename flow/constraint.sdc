# constraint.sdc ----------------------------------------------------------
# Timing constraints of sar_ctrl at 32 MHz
# -------------------------------------------------------------------------

current_design sar_ctrl

# -------------------------------------------------------------------------
# Clock
# -------------------------------------------------------------------------
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -------------------------------------------------------------------------
# Inputs
# -------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# decision leaves the latch through an inverter of 1 um and 0.5 um.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports decision]

# Registers of the user's logic on clk, a third of the period each way.
# The calibration ports (cal, cal_busy, trim) are taken where sar_ctrl has
# them. check_setup finds any port left unconstrained.
set user_inputs [get_ports -quiet {rst_n start lownoise cal}]
set_input_delay -clock clk -max 10.0 $user_inputs
set_input_delay -clock clk -min 0.5  $user_inputs

# The comparator evaluates while clk is low, so decision is launched by the
# falling edge. Its latch settles within the 6 ns decision-time limit plus
# 1 ns for the latch and the wire, and cannot move before the falling edge.
set_input_delay -clock clk -clock_fall -max 7.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports decision]

# -------------------------------------------------------------------------
# Outputs to the analog macro
# -------------------------------------------------------------------------
# comp_en gates the comparator clock (eval = not clk and comp_en), so it may
# change only while clk is high. It is timed as a half-cycle path from the
# rising edge to 2 ns before the falling edge, which covers the gate and the
# macro's clock wire. The -min bound keeps every change 0.3 ns after the
# rising edge at the macro.
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports comp_en]
set_output_delay -clock clk -min -0.3 -add_delay [get_ports comp_en]

# The array moves on the rising edge and is compared at the falling edge.
# The 256-unit step needs 13 ns to settle (dac_step), which leaves the
# logic 2.6 ns after the rising edge.
set dac_controls [get_ports {up_p[*] dn_p[*] up_n[*] dn_n[*]}]
set_output_delay -clock clk -clock_fall -max 13.0 $dac_controls
set_output_delay -clock clk -min 0.0 -add_delay $dac_controls

# The sampling switches open in the same half cycle as the comparator is
# enabled, 3 ns ahead of its first evaluation.
set switch_controls [get_ports {sample park}]
set_output_delay -clock clk -clock_fall -max 3.0 $switch_controls
set_output_delay -clock clk -min 0.0 -add_delay $switch_controls

# The comparator's mode settles over the three tracking cycles. Its trim
# code follows the mode and settles with it. The pattern is trim* because
# OpenSTA stops on trim[*] where no such bus exists.
set comparator_controls [get_ports -quiet {lownoise_reg trim*}]
set_output_delay -clock clk -max 10.0 $comparator_controls
set_output_delay -clock clk -min 0.0  $comparator_controls

# -------------------------------------------------------------------------
# Outputs to the user
# -------------------------------------------------------------------------
set user_outputs [get_ports -quiet {data[*] valid cal_busy}]
set_output_delay -clock clk -max 10.0 $user_outputs
set_output_delay -clock clk -min 0.0  $user_outputs

# A few gates and about 100 um of wire in the user's logic
set_load 0.010 $user_outputs
