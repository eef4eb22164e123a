* spice_run_netlist.spice ------------------------------------------------
* Netlist's divider, 1k over 1k
* ------------------------------------------------------------------------

.subckt divider top middle bottom
rtop    top    middle 1k
rbottom middle bottom 1k
.ends divider
