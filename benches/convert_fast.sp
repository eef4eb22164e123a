* convert_fast.sp --------------------------------------------------------
* Eight fast-mode conversions from power-up
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice
.include $ROOT/spice/nyala_sar_analog.spice
.include $ROOT/spice/sar_ctrl_cosim.spice

* ------------------------------------------------------------------------
* Clock, 32 MHz, through the source's 50 ohm
* ------------------------------------------------------------------------
vclk     clk_drive 0 pulse(0 {vdd} 15.5n 0.25n 0.25n 15.375n 31.25n)
rclk     clk_drive clk 50

* ------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------
vmode    mode_drive 0 0
rmode    mode_drive lownoise 200

* ------------------------------------------------------------------------
* Input, eight code centres over 90% of full scale, 500 ohm per side
* ------------------------------------------------------------------------
* Codes 51, 972, 182, 841, 314, 709, 446 and 577 in that order, so the
* input steps between the extremes early on. Each input changes in the
* middle of the previous conversion, after its sample has been taken.
vinp_src vinp_drive 0 pwl(0 0.2402344
+ 328.125n 0.2402344 330.125n 0.9597656
+ 828.125n 0.9597656 830.125n 0.3425781
+ 1328.125n 0.3425781 1330.125n 0.8574219
+ 1828.125n 0.8574219 1830.125n 0.4457031
+ 2328.125n 0.4457031 2330.125n 0.7542969
+ 2828.125n 0.7542969 2830.125n 0.5488281
+ 3328.125n 0.5488281 3330.125n 0.6511719)
vinn_src vinn_drive 0 pwl(0 0.9597656
+ 328.125n 0.9597656 330.125n 0.2402344
+ 828.125n 0.2402344 830.125n 0.8574219
+ 1328.125n 0.8574219 1330.125n 0.3425781
+ 1828.125n 0.3425781 1830.125n 0.7542969
+ 2328.125n 0.7542969 2330.125n 0.4457031
+ 2828.125n 0.4457031 2830.125n 0.6511719
+ 3328.125n 0.6511719 3330.125n 0.5488281)

.include $ROOT/benches/converter.inc

.control
set num_threads=1
save v(vdd) i(vdd) i(vrefp) i(vrefn) i(vcm) v(valid) v(vinp_drive) v(vinn_drive)
+ v(xadc.top_p) v(xadc.top_n)
+ v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0)
* Steps capped just under 0.2 ns: larger steps are rejected at every clock
* edge and run slower, smaller ones add nothing to the codes. A cap that
* divides the edge times evenly can land a step a few ULPs short of a
* clock corner, where ngspice stops on a timestep too small. Every node starts
* at 0 V as at power-up (uic), because the operating point of the
* unpowered macro does not converge at the slow corner.
tran 0.05n 4100n 0 0.1937n uic
compose starts start=78.125e-9 step=500e-9 lin=8
let periods = 0*starts + 31.25e-9
.endc

.include $ROOT/benches/convert_records.inc

.end
