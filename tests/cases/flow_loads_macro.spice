* flow_loads_macro.spice ------------------------------------------------
* Known netlist for the output-load reader
* ------------------------------------------------------------------------

.subckt macro sample park comp_en lownoise
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
xswitch_p sample park vdd vss switch
xswitch_n sample park vdd vss switch
xlatch comp_en vdd vss latch
xcomparator lownoise trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss comparator
xarray_p up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 vdd vss array
xarray_n up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 vdd vss array
.ends

.subckt array up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vdd vss
xdrv8 up8 dn8 vdd vss driver scale=12
xdrv7 up7 dn7 vdd vss driver scale=8
xdrv6 up6 dn6 vdd vss driver scale=4
xdrv5 up5 dn5 vdd vss driver scale=2
xdrv4 up4 dn4 vdd vss driver scale=1
xdrv3 up3 dn3 vdd vss driver scale=1
xdrv2 up2 dn2 vdd vss driver scale=1
xdrv1 up1 dn1 vdd vss driver scale=1
xdrv0 up0 dn0 vdd vss driver scale=1
.ends array

* up: 0.5 um pmos and 0.3 um nmos; dn: two 1 um nmos fingers
.subckt driver up dn vdd vss params: scale=1
XMUPP upb up vdd vdd sg13_lv_pmos w='0.5u*scale' l=0.13u ng=1 m=1
+ as='0.5u*scale*0.34u'
XMUPN upb up vss vss sg13_lv_nmos w='0.3u*scale' l=0.13u
XMDN dnb dn vss vss sg13_lv_nmos w = {1u*scale} l=0.13u m=2
XMBUF out upb vss vss sg13_lv_nmos w='10u*scale' l=0.13u
.ends

* sample: 1 um pmos; park: 2 um by 0.5 um nmos
.subckt switch sample park vdd vss
XMS x sample vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP y park vss vss sg13_lv_nmos w=2u l=0.5u
XMD park z vss vss sg13_lv_nmos w=5u l=0.13u  $ park on a drain only
.ends

.subckt latch comp_en vdd vss
XMP comp_en_b comp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN comp_en_b comp_en vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* trim7: a 0.3 um inverter; every other trim bit: 0.3 um nmos, m = 2
.subckt comparator lownoise trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
X9 low_n lownoise vss vss sg13_lv_nmos ad=0.34p pd=2.68u w=1u l=0.13u pre_layout=0
X10 sign_b trim7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X11 sign_b trim7 vss vss sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X12 bit_b6 trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X13 bit_b5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X14 bit_b4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X15 bit_b3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X16 bit_b2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X17 bit_b1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X18 bit_b0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0
X2 di_p vss cap_cmim l=3u w=3u
Cw0 lownoise vss 1.5e-16
.ends comparator
