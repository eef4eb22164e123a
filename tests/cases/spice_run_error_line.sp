* spice_run_error_line.sp ------------------------------------------------
* Deck that exits cleanly but reports an error
* ------------------------------------------------------------------------

vin   in   0 1
rload in   0 1k

.control
op
echo "Error: the window does not bracket the trip point"
.endc

.end
