* sar_unit schematic ports, in the order that the merged netlist must keep
.subckt sar_unit in out di low vss
.ends
