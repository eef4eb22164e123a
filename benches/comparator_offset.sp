* comparator_offset.sp ---------------------------------------------------
* Comparator trip point by bisection, fast mode
* ------------------------------------------------------------------------

.param vdiff  = 0
.param center = 0
.param window = 0.1024
.csparam center = {center}
.csparam window = {window}

* Fast mode by default. A low-noise run sets lownoise_level = 1, the
* 8 MHz clock and a later read. The operating point at t = 0 is the
* comparator's reset, so the first evaluation edge comes 2 ns in at either
* clock: a reset of 15.625 ns or 62.5 ns gave the same trips to 3 uV (tt,
* both modes, trim 8'h80 and 8'hC0) in up to 1.8 times the run time. The
* read and stop times reach .control through .csparam.
.param lownoise_level = 0
.param clock_period   = 31.25n
.param read_delay     = 6n
.param first_edge     = 2n
.param halvings       = 12
.csparam halvings = {halvings}
.csparam t_read = {first_edge + read_delay}
.csparam t_stop = {first_edge + read_delay + 0.375n}

* ------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------
vdd      vdd          0  {vdd}
vss      vss          0  0

* Comparator trim code, 8'h80 (no trim) unless the run sets it
.param trim_code = 128
.include $ROOT/benches/trim_code.inc

* First evaluation edge (clk falling, 50%) at first_edge
vclk     clk_drive    0  pulse({vdd} 0 {first_edge - 0.125n} 0.25n 0.25n {clock_period/2 - 0.25n} {clock_period})
rclk     clk_drive    clk  50

ven      en_drive     0  {vdd}
ren      en_drive     comp_en  200
vmode    mode_drive   0  {lownoise_level * vdd}
rmode    mode_drive   lownoise  200

* ------------------------------------------------------------------------
* Input onto the DAC top plates
* ------------------------------------------------------------------------
vinp     inp_drive    0  {vcm + vdiff/2}
vinn     inn_drive    0  {vcm - vdiff/2}
rinp     inp_drive    top_p  500
rinn     inn_drive    top_n  500

* 3.2 pF per side in four 23 um squares
xtop_p1  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p2  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p3  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_p4  top_p  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n1  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n2  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n3  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1
xtop_n4  top_n  vss  cap_cmim w=23e-6 l=23e-6 m=1

* ------------------------------------------------------------------------
* Comparator and latch, with the analog top's wire loads
* ------------------------------------------------------------------------
xcomparator top_p top_n eval evalb lownoise outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch      clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

xwire_eval   eval   vss  cparasitic c=5f
xwire_evalb  evalb  vss  cparasitic c=5f
xwire_outp   outp   vss  cparasitic c=2f
xwire_outn   outn   vss  cparasitic c=2f

* ------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------
* One decision per step, read read_delay after the evaluation edge. The
* window, +/-102.4 mV about zero by default, is halved 12 times, to
* 0.05 mV; the trim-weight runs narrow it about the trip they expect and
* halve it to about 3 uV. Bounds are kept in shell variables because
* every tran starts a new plot.
.control
set num_threads=1
save v(decision) v(vdd)
set t_read = "$&t_read"
set t_stop = "$&t_stop"
set halvings = "$&halvings"
set center = "$&center"
set window = "$&window"

let low = $center - $window
set low = $&low
alterparam vdiff = $low
reset
tran 20p $t_stop 0 19.37p
meas tran decision_low find v(decision) at=$t_read
let low_ok = decision_low lt v(vdd)[0] / 2
set low_ok = $&low_ok

let high = $center + $window
set high = $&high
alterparam vdiff = $high
reset
tran 20p $t_stop 0 19.37p
meas tran decision_high find v(decision) at=$t_read
let high_ok = decision_high gt v(vdd)[0] / 2
set high_ok = $&high_ok

if $low_ok and $high_ok
  repeat $halvings
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 20p $t_stop 0 19.37p
    meas tran decision_middle find v(decision) at=$t_read
    let resolved_high = decision_middle gt v(vdd)[0] / 2
    if resolved_high
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let offset_mv = 1000 * ($low + $high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "Error: the bisection window does not bracket the trip point"
end
.endc

.end
