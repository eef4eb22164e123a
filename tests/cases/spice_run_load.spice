* spice_run_load.spice ---------------------------------------------------
* 1k load for the divider
* ------------------------------------------------------------------------

.subckt load plus minus
rload plus minus 1k
.ends load
