# pdn.tcl -----------------------------------------------------------------
# Power grid of sar_ctrl with a narrow core ring
# -------------------------------------------------------------------------

# -------------------------------------------------------------------------
# Supplies
# -------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# -------------------------------------------------------------------------
# Grid
# -------------------------------------------------------------------------
# The block draws about 0.1 mA, so the ring is made of the top metals at
# little more than their minimum width and spacing (1.64 and 2.0 um). It
# fits in a core margin of 8 um, against 17.5 um for the platform's ring.
# The rails reach the ring through the stripes only. Via stacks from the
# rails to a ring this close to the die edge blocked the pins on Metal3.
define_pdn_grid -name core_grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring    -grid core_grid -layers {TopMetal1 TopMetal2} -widths 2.2 -spacings 2.0 \
                -core_offsets 1.0
add_pdn_stripe  -grid core_grid -layer Metal1    -width 0.44 -followpins
add_pdn_stripe  -grid core_grid -layer TopMetal1 -width 2.2 -pitch 75.6 -offset 13.6 \
                -extend_to_core_ring
add_pdn_stripe  -grid core_grid -layer TopMetal2 -width 2.2 -pitch 75.6 -offset 13.6 \
                -extend_to_core_ring
add_pdn_connect -grid core_grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid core_grid -layers {TopMetal1 TopMetal2}
