* spice_run_divider.spice ------------------------------------------------
* Deck's own divider, 3k over 1k
* ------------------------------------------------------------------------

.subckt divider top middle bottom
rtop    top    middle 3k
rbottom middle bottom 1k
.ends divider
