* convert_low_noise.sp ---------------------------------------------------
* Conversions through a fast, low-noise, fast mode change
* ------------------------------------------------------------------------

.include $ROOT/build/spice/sar_cdac.spice
.include $ROOT/spice/nyala_sar_analog.spice
.include $ROOT/spice/sar_ctrl_cosim.spice

* ------------------------------------------------------------------------
* Clock, 32 MHz, 8 MHz, 32 MHz, through the source's 50 ohm
* ------------------------------------------------------------------------
* One conversion at 32 MHz, one at 8 MHz, two at 32 MHz. The generator
* hands over between its oscillators 10 ns before the first edge of the
* next conversion, while both are low, so the change falls in cycle 15.
* The 8 MHz oscillator leads by 0.125 ns, so no two source corners meet.
vfast_a  fast_a 0 pulse(0 {vdd} 15.5n 0.25n 0.25n 15.375n 31.25n)
vslow    slow   0 pulse(0 {vdd} 577.875n 0.25n 0.25n 62.375n 125n)
vfast_b  fast_b 0 pulse(0 {vdd} 2577.875n 0.25n 0.25n 15.375n 31.25n)
bclk     clk_drive 0 v = v(fast_a)*(time < 568.125n)
+                      + v(slow)*(time >= 568.125n)*(time < 2568.125n)
+                      + v(fast_b)*(time >= 2568.125n)
rclk     clk_drive clk 50

* ------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------
* lownoise changes 20 ns into cycle 15 of the first and second
* conversions.
vmode    mode_drive 0 pwl(0 0 566.625n 0 567.125n {vdd}
+                          2472.875n {vdd} 2473.375n 0)
rmode    mode_drive lownoise 200

* ------------------------------------------------------------------------
* Input, four code centres over 90% of full scale, 500 ohm per side
* ------------------------------------------------------------------------
* Codes 51, 182, 841 and 972 in that order; the second is converted in
* low-noise mode, and the two ends hold the end-point line. Each input
* changes in the middle of the previous conversion, after its sample has
* been taken.
vinp_src vinp_drive 0 pwl(0 0.2402344
+ 328.125n 0.2402344 330.125n 0.3425781
+ 1578.125n 0.3425781 1580.125n 0.8574219
+ 2828.125n 0.8574219 2830.125n 0.9597656)
vinn_src vinn_drive 0 pwl(0 0.9597656
+ 328.125n 0.9597656 330.125n 0.8574219
+ 1578.125n 0.8574219 1580.125n 0.3425781
+ 2828.125n 0.3425781 2830.125n 0.2402344)

.include $ROOT/benches/converter.inc

.control
set num_threads=1
save v(vdd) i(vdd) i(vrefp) i(vrefn) i(vcm) v(valid) v(vinp_drive) v(vinn_drive)
+ v(xadc.top_p) v(xadc.top_n)
+ v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0)
* Steps capped just under 0.2 ns, as in convert_fast. Every node starts
* at 0 V as at power-up (uic), because the operating point of the
* unpowered macro does not converge at the slow corner.
tran 0.05n 3600n 0 0.1937n uic
compose starts values 78.125e-9 578.125e-9 2578.125e-9 3078.125e-9
compose periods values 31.25e-9 125e-9 31.25e-9 31.25e-9
.endc

.include $ROOT/benches/convert_records.inc

.end
