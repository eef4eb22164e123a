* spice_run_header.spice -------------------------------------------------
* Header without models for the deck runner tests
* ------------------------------------------------------------------------
.option seed=1
.temp 27
.param vdd=1.2
