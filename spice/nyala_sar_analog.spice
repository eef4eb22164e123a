* nyala_sar_analog.spice -------------------------------------------------
* Nyala-SAR analog macro, switches to comparator latch
* ------------------------------------------------------------------------

.subckt nyala_sar_analog vinp vinn vrefp vrefn vcm clk comp_en lownoise sample park
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ decision trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ------------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------------
xswitch_p vinp top_p sample park vcm vdd vss sar_bootstrap
xswitch_n vinn top_n sample park vcm vdd vss sar_bootstrap

* ------------------------------------------------------------------------
* Capacitor DAC, one side each
* ------------------------------------------------------------------------
xdac_p top_p up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 vrefp vrefn vcm vdd vss sar_cdac
xdac_n top_n up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 vrefp vrefn vcm vdd vss sar_cdac

* ------------------------------------------------------------------------
* Comparator and its clock gate and latch
* ------------------------------------------------------------------------
xcomparator top_p top_n eval evalb lownoise outp outn vdd vss
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_comparator
xlatch clk comp_en outp outn eval evalb decision vdd vss sar_comp_latch

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
* Top-plate run from the array's edge to the switch and the comparator,
* about 150 um of Metal3 at 0.08 fF/um; the array's own top-plate wiring
* is in sar_cdac.
xwire_top_p  top_p  vss cparasitic c=12f
xwire_top_n  top_n  vss cparasitic c=12f
* Comparator clock, about 60 um each
xwire_eval   eval   vss cparasitic c=5f
xwire_evalb  evalb  vss cparasitic c=5f
* Comparator outputs to the latch, about 20 um each
xwire_outp   outp   vss cparasitic c=2f
xwire_outn   outn   vss cparasitic c=2f

.ends nyala_sar_analog
