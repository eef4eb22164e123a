* spice_run_divider.sp ---------------------------------------------------
* Resistor divider for the deck runner tests
* ------------------------------------------------------------------------

.include $ROOT/tests/cases/spice_run_divider.spice
.include spice_run_load.spice

.param vin = 1.0

vin   in   0 {vin}
xdiv  in   out 0 divider
xload out  0   load

.control
op
print v(out)
.endc

.end
