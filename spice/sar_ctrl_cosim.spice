* sar_ctrl_cosim.spice ---------------------------------------------------
* Conversion logic in d_cosim behind its bridges
* ------------------------------------------------------------------------

.subckt sar_ctrl_cosim clk rst_n start lownoise decision sample park comp_en lownoise_reg
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ cal cal_busy trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------
ain [clk rst_n start lownoise decision cal]
+ [clk_d rst_n_d start_d lownoise_d decision_d cal_d] to_logic

* ------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------
alogic [clk_d rst_n_d start_d lownoise_d decision_d cal_d]
+ [sample_d park_d comp_en_d lownoise_reg_d
+  up_p8_d up_p7_d up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d
+  dn_p8_d dn_p7_d dn_p6_d dn_p5_d dn_p4_d dn_p3_d dn_p2_d dn_p1_d dn_p0_d
+  up_n8_d up_n7_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d
+  dn_n8_d dn_n7_d dn_n6_d dn_n5_d dn_n4_d dn_n3_d dn_n2_d dn_n1_d dn_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d
+  trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_busy_d] sar_ctrl_logic

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------
aout [sample_d park_d comp_en_d lownoise_reg_d
+  up_p8_d up_p7_d up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d
+  dn_p8_d dn_p7_d dn_p6_d dn_p5_d dn_p4_d dn_p3_d dn_p2_d dn_p1_d dn_p0_d
+  up_n8_d up_n7_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d
+  dn_n8_d dn_n7_d dn_n6_d dn_n5_d dn_n4_d dn_n3_d dn_n2_d dn_n1_d dn_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d
+  trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_busy_d]
+ [sample park comp_en lownoise_reg
+  up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+  dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+  up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+  dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+  valid
+  trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_busy] from_logic

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model sar_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"] delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.ends sar_ctrl_cosim
