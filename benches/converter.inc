* converter.inc ----------------------------------------------------------
* Supplies, reset, start and the converter for conversion benches
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------
* Supply and references rise together over 2 ns at power-up, so no
* reference stands above vdd and forward-biases the driver wells. The
* macro's current is read from vdd alone, so references, clock and logic
* are excluded.
vdd      vdd    0 pwl(0 0 2n {vdd})
vss      vss    0 0
vrefp    vrefp  0 pwl(0 0 2n {vrefp})
vrefn    vrefn  0 pwl(0 0 2n {vrefn})
vcm      vcm    0 pwl(0 0 2n {vcm})

* ------------------------------------------------------------------------
* Reset and start
* ------------------------------------------------------------------------
* rst_n is released between the second and third rising edges, so the
* first conversion tracks from 78.125 ns. start stays high throughout.
vrst     rst_drive 0 pwl(0 0 60n 0 60.5n {vdd})
rrst     rst_drive rst_n 200
vstart   start_drive 0 pwl(0 0 2n {vdd})
rstart   start_drive start 200

* No calibration: the logic holds both trim codes at 0x80 from reset.
vcal     cal_drive 0 0
rcal     cal_drive cal 200

* ------------------------------------------------------------------------
* Input sources, 500 ohm per side
* ------------------------------------------------------------------------
rsrc_p   vinp_drive vinp 500
rsrc_n   vinn_drive vinn 500

* ------------------------------------------------------------------------
* Converter: analog macro and conversion logic
* ------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn vcm clk comp_en lownoise_reg sample park
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ decision trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss nyala_sar_analog

xlogic clk rst_n start lownoise decision sample park comp_en lownoise_reg
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ cal cal_busy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ vdd vss sar_ctrl_cosim
