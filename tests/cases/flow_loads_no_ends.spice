* flow_loads_no_ends.spice -----------------------------------------------
* Garbled netlist: the subcircuit is never closed
* ------------------------------------------------------------------------

.subckt latch comp_en vdd vss
XMP comp_en_b comp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN comp_en_b comp_en vss vss sg13_lv_nmos w=0.5u l=0.13u
