* comparator_noise.sp ----------------------------------------------------
* Comparator noise estimate from .noise over the window
* ------------------------------------------------------------------------

* KLU gives wrong .noise results, so the deck uses Sparse 1.3.
.option sparse

vdd      vdd    0 {vdd}
vss      vss    0 0

* Comparator trim code, 8'h80 (no trim) unless the run sets it
.param trim_code = 128
.include $ROOT/benches/trim_code.inc

* ------------------------------------------------------------------------
* Window transients, fast and low-noise
* ------------------------------------------------------------------------
vclk_f   clk_f_drive 0 pulse({vdd} 0 15.625n 0.25n 0.25n 15.375n 31.25n)
rclk_f   clk_f_drive clk_f 50
vclk_l   clk_l_drive 0 pulse({vdd} 0 62.5n 0.25n 0.25n 62.25n 125n)
rclk_l   clk_l_drive clk_l 50
ven      en_drive 0 {vdd}
ren_f    en_drive en_f 200
ren_l    en_drive en_l 200
rmode_f  vss mode_f 200
rmode_l  vdd mode_l 200

* 1 mV differential at vcm
vinp     inp_drive 0 {vcm+0.5m}
vinn     inn_drive 0 {vcm-0.5m}
rinp_f   inp_drive inp_f 500
rinn_f   inn_drive inn_f 500
rinp_l   inp_drive inp_l 500
rinn_l   inn_drive inn_l 500

xcmp_f   inp_f inn_f eval_f evalb_f mode_f outp_f outn_f vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xgate_f  clk_f en_f outp_f outn_f eval_f evalb_f dec_f vdd vss sar_comp_latch
xcmp_l   inp_l inn_l eval_l evalb_l mode_l outp_l outn_l vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xgate_l  clk_l en_l outp_l outn_l eval_l evalb_l dec_l vdd vss sar_comp_latch

* ------------------------------------------------------------------------
* Noise instances, held at evaluation
* ------------------------------------------------------------------------
* The clock gate is held at evaluation (clk low, comp_en high), and each
* integration node is held at its mid-window voltage through 1 MH, which
* is open at every noise frequency. The source resistors are noiseless:
* they stand for the array's top plates, whose kT/C is budgeted apart.
vhclk    hclk_drive 0 0
rhclk_f  hclk_drive hclk_f 50
rhclk_l  hclk_drive hclk_l 50
rhen_f   en_drive hen_f 200
rhen_l   en_drive hen_l 200
rhmode_f vss hmode_f 200
rhmode_l vdd hmode_l 200

vsig_f   sig_f 0 dc {vcm} ac 1
vsig_l   sig_l 0 dc {vcm} ac 1
vbal     bal 0 {vcm}
rsig_f   sig_f hinp_f 500 noisy=0
rbal_f   bal hinn_f 500 noisy=0
rsig_l   sig_l hinp_l 500 noisy=0
rbal_l   bal hinn_l 500 noisy=0

xhcmp_f  hinp_f hinn_f heval_f hevalb_f hmode_f houtp_f houtn_f vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xhgate_f hclk_f hen_f houtp_f houtn_f heval_f hevalb_f hdec_f vdd vss sar_comp_latch
xhcmp_l  hinp_l hinn_l heval_l hevalb_l hmode_l houtp_l houtn_l vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xhgate_l hclk_l hen_l houtp_l houtn_l heval_l hevalb_l hdec_l vdd vss sar_comp_latch

vhold_f  hold_f 0 dc 0.9
vskew_f  hold_f skew_f 0
lhold_fp skew_f xhcmp_f.di_p 1e6
lhold_fn hold_f xhcmp_f.di_n 1e6
vhold_l  hold_l 0 dc 0.9
vskew_l  hold_l skew_l 0
lhold_lp skew_l xhcmp_l.di_p 1e6
lhold_ln hold_l xhcmp_l.di_n 1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------
* Trip point of the second stage
* ------------------------------------------------------------------------
* Both integration nodes fall together with di_p 1 mV lower. The trip
* point is the level at which the outputs are 10 mV apart, a differential
* gain of 10, where the latch's loop gain nears one. The threshold is kept
* that low because below the fold the sweep can stay on the balanced,
* unstable branch, where the outputs never separate further.
alter vskew_f dc = 1m
alter vskew_l dc = 1m
save v(vdd) v(hold_f) v(hold_l) v(houtp_f) v(houtn_f) v(houtp_l) v(houtn_l)
dc vhold_f 1.25 0.2 -2m
let half = v(vdd)[0] / 2
set half = "$&half"
let spread_f = abs(v(houtp_f) - v(houtn_f))
meas dc trip_f when spread_f=10m rise=1
set trip_f = "$&trip_f"
dc vhold_l 1.25 0.2 -2m
let spread_l = abs(v(houtp_l) - v(houtn_l))
meas dc trip_l when spread_l=10m rise=1
set trip_l = "$&trip_l"

* ------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------
* From the release of the precharge (the comparator's release node rising
* through vdd/2, some 1 ns after its eval pin) to the mean of di_p and
* di_n falling through the trip point. Before the release the precharge
* devices hold di_p and di_n, so nothing is integrated. Fast mode is read on its
* second evaluation, low-noise mode on its first, each after a settled reset.
* Both windows end by 68 ns at every corner, so the transient stops at
* 76 ns, before the fast comparator's third evaluation at 78 ns.
* A 1 MH inductor stalls the transient at its first step, so the hold
* paths are shorted meanwhile.
alter lhold_fp = 1n
alter lhold_fn = 1n
alter lhold_lp = 1n
alter lhold_ln = 1n
save v(vdd) v(xcmp_f.release) v(xcmp_l.release) v(xcmp_f.di_p) v(xcmp_f.di_n) v(xcmp_l.di_p) v(xcmp_l.di_n)
tran 5p 76n 0 4.937p
let di_f = (v(xcmp_f.di_p) + v(xcmp_f.di_n)) / 2
let di_l = (v(xcmp_l.di_p) + v(xcmp_l.di_n)) / 2

meas tran edge_f when v(xcmp_f.release)=$half rise=2
set edge_f = "$&edge_f"
meas tran trip_time_f when di_f=$trip_f fall=1 td=$edge_f
let window_f = trip_time_f - edge_f
let middle_f = edge_f + window_f / 2
set middle_f = "$&middle_f"
meas tran dip_f find v(xcmp_f.di_p) at=$middle_f
meas tran din_f find v(xcmp_f.di_n) at=$middle_f
set window_f = "$&window_f"
set dip_f = "$&dip_f"
set din_f = "$&din_f"
let hold_f = (dip_f + din_f) / 2
set hold_f = "$&hold_f"

meas tran edge_l when v(xcmp_l.release)=$half rise=1
set edge_l = "$&edge_l"
meas tran trip_time_l when di_l=$trip_l fall=1 td=$edge_l
let window_l = trip_time_l - edge_l
let middle_l = edge_l + window_l / 2
set middle_l = "$&middle_l"
meas tran dip_l find v(xcmp_l.di_p) at=$middle_l
meas tran din_l find v(xcmp_l.di_n) at=$middle_l
set window_l = "$&window_l"
set dip_l = "$&dip_l"
set din_l = "$&din_l"
let hold_l = (dip_l + din_l) / 2
set hold_l = "$&hold_l"

* ------------------------------------------------------------------------
* Input-referred spectra
* ------------------------------------------------------------------------
alter lhold_fp = 1e6
alter lhold_fn = 1e6
alter lhold_lp = 1e6
alter lhold_ln = 1e6
alter vskew_f dc = 0
alter vskew_l dc = 0
alter vhold_f dc = $hold_f
alter vhold_l dc = $hold_l
delete all

noise v(xhcmp_f.di_p, xhcmp_f.di_n) vsig_f dec 40 1k 100G
setplot previous
wrdata fast_inoise.txt inoise_spectrum

noise v(xhcmp_l.di_p, xhcmp_l.di_n) vsig_l dec 40 1k 100G
setplot previous
wrdata low_noise_inoise.txt inoise_spectrum

echo window fast $window_f $dip_f $din_f
echo window low_noise $window_l $dip_l $din_l
.endc
