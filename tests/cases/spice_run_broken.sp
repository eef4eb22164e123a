* spice_run_broken.sp ----------------------------------------------------
* Deck that instantiates a missing subcircuit
* ------------------------------------------------------------------------

vin   in   0 1
xdiv  in   out 0 absent_divider

.control
op
print v(out)
.endc

.end
