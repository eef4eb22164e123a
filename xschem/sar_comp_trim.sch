v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_comp_trim.sch ---------------------------------------------
Comparator offset trim, two banks of gate capacitors
----------------------------------------------------------------} -700 -300 0 0 0.3 0.3 {}
T {Typed out by xschem/make_comp_trim.py; edit the script, not this file.} -700 -180 0 0 0.2 0.2 {}
T {A unit adds its gate capacitance to the integration node while its bit line is low
(bit set, sign selecting the bank) and little more than its overlap while it is high, so
every channel and plate is driven in both modes. Bank p on di_p raises the trip.} -700 -140 0 0 0.2 0.2 {}
T {unit 0.15/0.23 um, about 0.3 mV at tt in fast mode;
bit k holds 2^k units, so the weights match by count} 180 -80 0 0 0.2 0.2 {}
T {Every line is driven by its own inverter, one transistor in either state. With a NAND
an idle line had one or two PMOS on, by the sign; the integration swing kicks the lines
through the units, and the unequal drive moved the trip 2.9 mV at tt (fast mode)
between 8'h80 and 8'h00. The line inverter of bit k is 2^k minimum devices, so every
line settles its kick alike: with minimum inverters bit 6 gave 27.0 mV against
31.4 mV of bits 5 to 0, a step of the wrong sign. Select gates minimum.} -140 -200 0 0 0.2 0.2 {}
T {sign and bit inverters, minimum} -560 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -660 0 0 0 {name=p1 lab=trim7}
C {devices/ipin.sym} -660 40 0 0 {name=p2 lab=trim6}
C {devices/ipin.sym} -660 80 0 0 {name=p3 lab=trim5}
C {devices/ipin.sym} -660 120 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -660 160 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -660 200 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -660 240 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -660 280 0 0 {name=p8 lab=trim0}
C {devices/iopin.sym} -660 320 0 0 {name=p9 lab=di_p}
C {devices/iopin.sym} -660 360 0 0 {name=p10 lab=di_n}
C {devices/iopin.sym} -660 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -660 440 0 0 {name=p12 lab=vss}
C {pfet.sym} -480 420 0 0 {name=Msign_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} -480 540 0 0 {name=Msign_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -500 420 0 0 {name=l1 lab=trim7}
C {devices/lab_pin.sym} -500 540 0 0 {name=l2 lab=trim7}
C {devices/lab_pin.sym} -460 390 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -460 420 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -460 540 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -460 570 0 1 {name=l6 lab=vss}
N -460 450 -460 480 {lab=trim7_b}
N -460 480 -460 510 {lab=trim7_b}
N -460 480 -400 480 {lab=trim7_b}
C {devices/lab_pin.sym} -400 480 0 1 {name=l7 lab=trim7_b}
C {pfet.sym} 0 720 0 0 {name=Mbit0_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 840 0 0 {name=Mbit0_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -20 720 0 0 {name=l8 lab=trim0}
C {devices/lab_pin.sym} -20 840 0 0 {name=l9 lab=trim0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 840 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 870 0 1 {name=l13 lab=vss}
N 20 750 20 780 {lab=trim0_b}
N 20 780 20 810 {lab=trim0_b}
N 20 780 80 780 {lab=trim0_b}
C {devices/lab_pin.sym} 80 780 0 1 {name=l14 lab=trim0_b}
C {pfet.sym} 420 720 0 0 {name=Mbit1_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 420 840 0 0 {name=Mbit1_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 400 720 0 0 {name=l15 lab=trim1}
C {devices/lab_pin.sym} 400 840 0 0 {name=l16 lab=trim1}
C {devices/lab_pin.sym} 440 690 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 440 720 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 440 840 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 440 870 0 1 {name=l20 lab=vss}
N 440 750 440 780 {lab=trim1_b}
N 440 780 440 810 {lab=trim1_b}
N 440 780 500 780 {lab=trim1_b}
C {devices/lab_pin.sym} 500 780 0 1 {name=l21 lab=trim1_b}
C {pfet.sym} 840 720 0 0 {name=Mbit2_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 840 840 0 0 {name=Mbit2_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 820 720 0 0 {name=l22 lab=trim2}
C {devices/lab_pin.sym} 820 840 0 0 {name=l23 lab=trim2}
C {devices/lab_pin.sym} 860 690 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 860 720 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 860 840 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 860 870 0 1 {name=l27 lab=vss}
N 860 750 860 780 {lab=trim2_b}
N 860 780 860 810 {lab=trim2_b}
N 860 780 920 780 {lab=trim2_b}
C {devices/lab_pin.sym} 920 780 0 1 {name=l28 lab=trim2_b}
C {pfet.sym} 1260 720 0 0 {name=Mbit3_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1260 840 0 0 {name=Mbit3_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l29 lab=trim3}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l30 lab=trim3}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1280 840 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l34 lab=vss}
N 1280 750 1280 780 {lab=trim3_b}
N 1280 780 1280 810 {lab=trim3_b}
N 1280 780 1340 780 {lab=trim3_b}
C {devices/lab_pin.sym} 1340 780 0 1 {name=l35 lab=trim3_b}
C {pfet.sym} 1680 720 0 0 {name=Mbit4_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1680 840 0 0 {name=Mbit4_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l36 lab=trim4}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l37 lab=trim4}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l41 lab=vss}
N 1700 750 1700 780 {lab=trim4_b}
N 1700 780 1700 810 {lab=trim4_b}
N 1700 780 1760 780 {lab=trim4_b}
C {devices/lab_pin.sym} 1760 780 0 1 {name=l42 lab=trim4_b}
C {pfet.sym} 2100 720 0 0 {name=Mbit5_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2100 840 0 0 {name=Mbit5_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l43 lab=trim5}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l44 lab=trim5}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l48 lab=vss}
N 2120 750 2120 780 {lab=trim5_b}
N 2120 780 2120 810 {lab=trim5_b}
N 2120 780 2180 780 {lab=trim5_b}
C {devices/lab_pin.sym} 2180 780 0 1 {name=l49 lab=trim5_b}
C {pfet.sym} 2520 720 0 0 {name=Mbit6_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2520 840 0 0 {name=Mbit6_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l50 lab=trim6}
C {devices/lab_pin.sym} 2500 840 0 0 {name=l51 lab=trim6}
C {devices/lab_pin.sym} 2540 690 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2540 720 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2540 840 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2540 870 0 1 {name=l55 lab=vss}
N 2540 750 2540 780 {lab=trim6_b}
N 2540 780 2540 810 {lab=trim6_b}
N 2540 780 2600 780 {lab=trim6_b}
C {devices/lab_pin.sym} 2600 780 0 1 {name=l56 lab=trim6_b}
C {pfet.sym} 0 0 0 0 {name=Mnor_p0_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 0 90 0 0 {name=Mnor_p0_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 210 0 0 {name=Mnor_p0_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 80 210 0 0 {name=Mnor_p0_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 180 0 0 0 {name=Mline_p0_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 180 120 0 0 {name=Mline_p0_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 280 210 0 0 {name=Munit_p0 w=0.15u l=0.23u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l57 lab=trim7_b}
C {devices/lab_pin.sym} -20 90 0 0 {name=l58 lab=trim0_b}
C {devices/lab_pin.sym} -20 210 0 0 {name=l59 lab=trim7_b}
C {devices/lab_pin.sym} 60 210 0 0 {name=l60 lab=trim0_b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 210 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 100 210 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 160 0 0 0 {name=l68 lab=select_p0}
C {devices/lab_pin.sym} 160 120 0 0 {name=l69 lab=select_p0}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 200 0 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 200 120 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 200 150 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 260 210 0 0 {name=l74 lab=di_p}
C {devices/lab_pin.sym} 300 210 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 340 60 0 1 {name=l76 lab=bank_p0}
C {devices/lab_pin.sym} 60 150 0 0 {name=l77 lab=select_p0}
C {devices/lab_pin.sym} 20 60 0 1 {name=l78 lab=nor_p0}
N 20 30 20 60 {lab=nor_p0}
N 20 120 20 180 {lab=select_p0}
N 20 150 100 150 {lab=select_p0}
N 100 150 100 180 {lab=select_p0}
N 200 30 200 60 {lab=bank_p0}
N 200 60 200 90 {lab=bank_p0}
N 200 60 300 60 {lab=bank_p0}
N 300 60 300 180 {lab=bank_p0}
N 300 60 340 60 {lab=bank_p0}
N 300 240 340 240 {lab=bank_p0}
N 340 240 340 60 {lab=bank_p0}
C {pfet.sym} 420 0 0 0 {name=Mnor_p1_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 420 90 0 0 {name=Mnor_p1_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 420 210 0 0 {name=Mnor_p1_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 500 210 0 0 {name=Mnor_p1_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 600 0 0 0 {name=Mline_p1_p w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 600 120 0 0 {name=Mline_p1_n w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 700 210 0 0 {name=Munit_p1 w=0.15u l=0.23u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 400 0 0 0 {name=l79 lab=trim7_b}
C {devices/lab_pin.sym} 400 90 0 0 {name=l80 lab=trim1_b}
C {devices/lab_pin.sym} 400 210 0 0 {name=l81 lab=trim7_b}
C {devices/lab_pin.sym} 480 210 0 0 {name=l82 lab=trim1_b}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 440 90 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 440 210 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 440 240 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 520 210 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 520 240 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l90 lab=select_p1}
C {devices/lab_pin.sym} 580 120 0 0 {name=l91 lab=select_p1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 120 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 680 210 0 0 {name=l96 lab=di_p}
C {devices/lab_pin.sym} 720 210 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 760 60 0 1 {name=l98 lab=bank_p1}
C {devices/lab_pin.sym} 480 150 0 0 {name=l99 lab=select_p1}
C {devices/lab_pin.sym} 440 60 0 1 {name=l100 lab=nor_p1}
N 440 30 440 60 {lab=nor_p1}
N 440 120 440 180 {lab=select_p1}
N 440 150 520 150 {lab=select_p1}
N 520 150 520 180 {lab=select_p1}
N 620 30 620 60 {lab=bank_p1}
N 620 60 620 90 {lab=bank_p1}
N 620 60 720 60 {lab=bank_p1}
N 720 60 720 180 {lab=bank_p1}
N 720 60 760 60 {lab=bank_p1}
N 720 240 760 240 {lab=bank_p1}
N 760 240 760 60 {lab=bank_p1}
C {pfet.sym} 840 0 0 0 {name=Mnor_p2_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 840 90 0 0 {name=Mnor_p2_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 840 210 0 0 {name=Mnor_p2_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 920 210 0 0 {name=Mnor_p2_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1020 0 0 0 {name=Mline_p2_p w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1020 120 0 0 {name=Mline_p2_n w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1120 210 0 0 {name=Munit_p2 w=0.15u l=0.23u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 820 0 0 0 {name=l101 lab=trim7_b}
C {devices/lab_pin.sym} 820 90 0 0 {name=l102 lab=trim2_b}
C {devices/lab_pin.sym} 820 210 0 0 {name=l103 lab=trim7_b}
C {devices/lab_pin.sym} 900 210 0 0 {name=l104 lab=trim2_b}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 860 90 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 860 210 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 860 240 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 940 210 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 940 240 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l112 lab=select_p2}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l113 lab=select_p2}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l118 lab=di_p}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l120 lab=bank_p2}
C {devices/lab_pin.sym} 900 150 0 0 {name=l121 lab=select_p2}
C {devices/lab_pin.sym} 860 60 0 1 {name=l122 lab=nor_p2}
N 860 30 860 60 {lab=nor_p2}
N 860 120 860 180 {lab=select_p2}
N 860 150 940 150 {lab=select_p2}
N 940 150 940 180 {lab=select_p2}
N 1040 30 1040 60 {lab=bank_p2}
N 1040 60 1040 90 {lab=bank_p2}
N 1040 60 1140 60 {lab=bank_p2}
N 1140 60 1140 180 {lab=bank_p2}
N 1140 60 1180 60 {lab=bank_p2}
N 1140 240 1180 240 {lab=bank_p2}
N 1180 240 1180 60 {lab=bank_p2}
C {pfet.sym} 1260 0 0 0 {name=Mnor_p3_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1260 90 0 0 {name=Mnor_p3_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1260 210 0 0 {name=Mnor_p3_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1340 210 0 0 {name=Mnor_p3_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1440 0 0 0 {name=Mline_p3_p w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1440 120 0 0 {name=Mline_p3_n w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1540 210 0 0 {name=Munit_p3 w=0.15u l=0.23u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l123 lab=trim7_b}
C {devices/lab_pin.sym} 1240 90 0 0 {name=l124 lab=trim3_b}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l125 lab=trim7_b}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l126 lab=trim3_b}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1360 210 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1360 240 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l134 lab=select_p3}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l135 lab=select_p3}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1520 210 0 0 {name=l140 lab=di_p}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l142 lab=bank_p3}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l143 lab=select_p3}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l144 lab=nor_p3}
N 1280 30 1280 60 {lab=nor_p3}
N 1280 120 1280 180 {lab=select_p3}
N 1280 150 1360 150 {lab=select_p3}
N 1360 150 1360 180 {lab=select_p3}
N 1460 30 1460 60 {lab=bank_p3}
N 1460 60 1460 90 {lab=bank_p3}
N 1460 60 1560 60 {lab=bank_p3}
N 1560 60 1560 180 {lab=bank_p3}
N 1560 60 1600 60 {lab=bank_p3}
N 1560 240 1600 240 {lab=bank_p3}
N 1600 240 1600 60 {lab=bank_p3}
C {pfet.sym} 1680 0 0 0 {name=Mnor_p4_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1680 90 0 0 {name=Mnor_p4_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1680 210 0 0 {name=Mnor_p4_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1760 210 0 0 {name=Mnor_p4_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1860 0 0 0 {name=Mline_p4_p w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1860 120 0 0 {name=Mline_p4_n w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1960 210 0 0 {name=Munit_p4 w=0.15u l=0.23u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l145 lab=trim7_b}
C {devices/lab_pin.sym} 1660 90 0 0 {name=l146 lab=trim4_b}
C {devices/lab_pin.sym} 1660 210 0 0 {name=l147 lab=trim7_b}
C {devices/lab_pin.sym} 1740 210 0 0 {name=l148 lab=trim4_b}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1780 210 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l156 lab=select_p4}
C {devices/lab_pin.sym} 1840 120 0 0 {name=l157 lab=select_p4}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l162 lab=di_p}
C {devices/lab_pin.sym} 1980 210 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l164 lab=bank_p4}
C {devices/lab_pin.sym} 1740 150 0 0 {name=l165 lab=select_p4}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l166 lab=nor_p4}
N 1700 30 1700 60 {lab=nor_p4}
N 1700 120 1700 180 {lab=select_p4}
N 1700 150 1780 150 {lab=select_p4}
N 1780 150 1780 180 {lab=select_p4}
N 1880 30 1880 60 {lab=bank_p4}
N 1880 60 1880 90 {lab=bank_p4}
N 1880 60 1980 60 {lab=bank_p4}
N 1980 60 1980 180 {lab=bank_p4}
N 1980 60 2020 60 {lab=bank_p4}
N 1980 240 2020 240 {lab=bank_p4}
N 2020 240 2020 60 {lab=bank_p4}
C {pfet.sym} 2100 0 0 0 {name=Mnor_p5_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2100 90 0 0 {name=Mnor_p5_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2100 210 0 0 {name=Mnor_p5_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2180 210 0 0 {name=Mnor_p5_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2280 0 0 0 {name=Mline_p5_p w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2280 120 0 0 {name=Mline_p5_n w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2380 210 0 0 {name=Munit_p5 w=0.15u l=0.23u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l167 lab=trim7_b}
C {devices/lab_pin.sym} 2080 90 0 0 {name=l168 lab=trim5_b}
C {devices/lab_pin.sym} 2080 210 0 0 {name=l169 lab=trim7_b}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l170 lab=trim5_b}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 2200 240 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l178 lab=select_p5}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l179 lab=select_p5}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2360 210 0 0 {name=l184 lab=di_p}
C {devices/lab_pin.sym} 2400 210 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 2440 60 0 1 {name=l186 lab=bank_p5}
C {devices/lab_pin.sym} 2160 150 0 0 {name=l187 lab=select_p5}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l188 lab=nor_p5}
N 2120 30 2120 60 {lab=nor_p5}
N 2120 120 2120 180 {lab=select_p5}
N 2120 150 2200 150 {lab=select_p5}
N 2200 150 2200 180 {lab=select_p5}
N 2300 30 2300 60 {lab=bank_p5}
N 2300 60 2300 90 {lab=bank_p5}
N 2300 60 2400 60 {lab=bank_p5}
N 2400 60 2400 180 {lab=bank_p5}
N 2400 60 2440 60 {lab=bank_p5}
N 2400 240 2440 240 {lab=bank_p5}
N 2440 240 2440 60 {lab=bank_p5}
C {pfet.sym} 2520 0 0 0 {name=Mnor_p6_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2520 90 0 0 {name=Mnor_p6_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2520 210 0 0 {name=Mnor_p6_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2600 210 0 0 {name=Mnor_p6_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2700 0 0 0 {name=Mline_p6_p w=0.3u l=0.13u ng=1 m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2700 120 0 0 {name=Mline_p6_n w=0.3u l=0.13u ng=1 m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2800 210 0 0 {name=Munit_p6 w=0.15u l=0.23u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l189 lab=trim7_b}
C {devices/lab_pin.sym} 2500 90 0 0 {name=l190 lab=trim6_b}
C {devices/lab_pin.sym} 2500 210 0 0 {name=l191 lab=trim7_b}
C {devices/lab_pin.sym} 2580 210 0 0 {name=l192 lab=trim6_b}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 2540 90 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 2620 210 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2620 240 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l200 lab=select_p6}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l201 lab=select_p6}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2780 210 0 0 {name=l206 lab=di_p}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2860 60 0 1 {name=l208 lab=bank_p6}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l209 lab=select_p6}
C {devices/lab_pin.sym} 2540 60 0 1 {name=l210 lab=nor_p6}
N 2540 30 2540 60 {lab=nor_p6}
N 2540 120 2540 180 {lab=select_p6}
N 2540 150 2620 150 {lab=select_p6}
N 2620 150 2620 180 {lab=select_p6}
N 2720 30 2720 60 {lab=bank_p6}
N 2720 60 2720 90 {lab=bank_p6}
N 2720 60 2820 60 {lab=bank_p6}
N 2820 60 2820 180 {lab=bank_p6}
N 2820 60 2860 60 {lab=bank_p6}
N 2820 240 2860 240 {lab=bank_p6}
N 2860 240 2860 60 {lab=bank_p6}
C {pfet.sym} 0 360 0 0 {name=Mnor_n0_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 0 450 0 0 {name=Mnor_n0_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 570 0 0 {name=Mnor_n0_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 80 570 0 0 {name=Mnor_n0_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 180 360 0 0 {name=Mline_n0_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 180 480 0 0 {name=Mline_n0_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 280 570 0 0 {name=Munit_n0 w=0.15u l=0.23u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 360 0 0 {name=l211 lab=trim7}
C {devices/lab_pin.sym} -20 450 0 0 {name=l212 lab=trim0_b}
C {devices/lab_pin.sym} -20 570 0 0 {name=l213 lab=trim7}
C {devices/lab_pin.sym} 60 570 0 0 {name=l214 lab=trim0_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 100 570 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 100 600 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 160 360 0 0 {name=l222 lab=select_n0}
C {devices/lab_pin.sym} 160 480 0 0 {name=l223 lab=select_n0}
C {devices/lab_pin.sym} 200 330 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 200 360 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 200 480 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 200 510 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 260 570 0 0 {name=l228 lab=di_n}
C {devices/lab_pin.sym} 300 570 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 340 420 0 1 {name=l230 lab=bank_n0}
C {devices/lab_pin.sym} 60 510 0 0 {name=l231 lab=select_n0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l232 lab=nor_n0}
N 20 390 20 420 {lab=nor_n0}
N 20 480 20 540 {lab=select_n0}
N 20 510 100 510 {lab=select_n0}
N 100 510 100 540 {lab=select_n0}
N 200 390 200 420 {lab=bank_n0}
N 200 420 200 450 {lab=bank_n0}
N 200 420 300 420 {lab=bank_n0}
N 300 420 300 540 {lab=bank_n0}
N 300 420 340 420 {lab=bank_n0}
N 300 600 340 600 {lab=bank_n0}
N 340 600 340 420 {lab=bank_n0}
C {pfet.sym} 420 360 0 0 {name=Mnor_n1_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 420 450 0 0 {name=Mnor_n1_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 420 570 0 0 {name=Mnor_n1_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 500 570 0 0 {name=Mnor_n1_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 600 360 0 0 {name=Mline_n1_p w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 600 480 0 0 {name=Mline_n1_n w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 700 570 0 0 {name=Munit_n1 w=0.15u l=0.23u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 400 360 0 0 {name=l233 lab=trim7}
C {devices/lab_pin.sym} 400 450 0 0 {name=l234 lab=trim1_b}
C {devices/lab_pin.sym} 400 570 0 0 {name=l235 lab=trim7}
C {devices/lab_pin.sym} 480 570 0 0 {name=l236 lab=trim1_b}
C {devices/lab_pin.sym} 440 330 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 440 360 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 440 450 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 440 570 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 440 600 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 520 570 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 580 360 0 0 {name=l244 lab=select_n1}
C {devices/lab_pin.sym} 580 480 0 0 {name=l245 lab=select_n1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 620 480 0 1 {name=l248 lab=vss}
C {devices/lab_pin.sym} 620 510 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 680 570 0 0 {name=l250 lab=di_n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 760 420 0 1 {name=l252 lab=bank_n1}
C {devices/lab_pin.sym} 480 510 0 0 {name=l253 lab=select_n1}
C {devices/lab_pin.sym} 440 420 0 1 {name=l254 lab=nor_n1}
N 440 390 440 420 {lab=nor_n1}
N 440 480 440 540 {lab=select_n1}
N 440 510 520 510 {lab=select_n1}
N 520 510 520 540 {lab=select_n1}
N 620 390 620 420 {lab=bank_n1}
N 620 420 620 450 {lab=bank_n1}
N 620 420 720 420 {lab=bank_n1}
N 720 420 720 540 {lab=bank_n1}
N 720 420 760 420 {lab=bank_n1}
N 720 600 760 600 {lab=bank_n1}
N 760 600 760 420 {lab=bank_n1}
C {pfet.sym} 840 360 0 0 {name=Mnor_n2_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 840 450 0 0 {name=Mnor_n2_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 840 570 0 0 {name=Mnor_n2_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 920 570 0 0 {name=Mnor_n2_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1020 360 0 0 {name=Mline_n2_p w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1020 480 0 0 {name=Mline_n2_n w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1120 570 0 0 {name=Munit_n2 w=0.15u l=0.23u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 820 360 0 0 {name=l255 lab=trim7}
C {devices/lab_pin.sym} 820 450 0 0 {name=l256 lab=trim2_b}
C {devices/lab_pin.sym} 820 570 0 0 {name=l257 lab=trim7}
C {devices/lab_pin.sym} 900 570 0 0 {name=l258 lab=trim2_b}
C {devices/lab_pin.sym} 860 330 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 860 360 0 1 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 860 450 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 860 570 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 860 600 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 940 570 0 1 {name=l264 lab=vss}
C {devices/lab_pin.sym} 940 600 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l266 lab=select_n2}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l267 lab=select_n2}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l268 lab=vdd}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1040 480 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l272 lab=di_n}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1180 420 0 1 {name=l274 lab=bank_n2}
C {devices/lab_pin.sym} 900 510 0 0 {name=l275 lab=select_n2}
C {devices/lab_pin.sym} 860 420 0 1 {name=l276 lab=nor_n2}
N 860 390 860 420 {lab=nor_n2}
N 860 480 860 540 {lab=select_n2}
N 860 510 940 510 {lab=select_n2}
N 940 510 940 540 {lab=select_n2}
N 1040 390 1040 420 {lab=bank_n2}
N 1040 420 1040 450 {lab=bank_n2}
N 1040 420 1140 420 {lab=bank_n2}
N 1140 420 1140 540 {lab=bank_n2}
N 1140 420 1180 420 {lab=bank_n2}
N 1140 600 1180 600 {lab=bank_n2}
N 1180 600 1180 420 {lab=bank_n2}
C {pfet.sym} 1260 360 0 0 {name=Mnor_n3_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1260 450 0 0 {name=Mnor_n3_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1260 570 0 0 {name=Mnor_n3_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1340 570 0 0 {name=Mnor_n3_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1440 360 0 0 {name=Mline_n3_p w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1440 480 0 0 {name=Mline_n3_n w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1540 570 0 0 {name=Munit_n3 w=0.15u l=0.23u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l277 lab=trim7}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l278 lab=trim3_b}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l279 lab=trim7}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l280 lab=trim3_b}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l284 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l285 lab=vss}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l288 lab=select_n3}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l289 lab=select_n3}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 1460 360 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l294 lab=di_n}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l296 lab=bank_n3}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l297 lab=select_n3}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l298 lab=nor_n3}
N 1280 390 1280 420 {lab=nor_n3}
N 1280 480 1280 540 {lab=select_n3}
N 1280 510 1360 510 {lab=select_n3}
N 1360 510 1360 540 {lab=select_n3}
N 1460 390 1460 420 {lab=bank_n3}
N 1460 420 1460 450 {lab=bank_n3}
N 1460 420 1560 420 {lab=bank_n3}
N 1560 420 1560 540 {lab=bank_n3}
N 1560 420 1600 420 {lab=bank_n3}
N 1560 600 1600 600 {lab=bank_n3}
N 1600 600 1600 420 {lab=bank_n3}
C {pfet.sym} 1680 360 0 0 {name=Mnor_n4_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1680 450 0 0 {name=Mnor_n4_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1680 570 0 0 {name=Mnor_n4_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1760 570 0 0 {name=Mnor_n4_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1860 360 0 0 {name=Mline_n4_p w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1860 480 0 0 {name=Mline_n4_n w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1960 570 0 0 {name=Munit_n4 w=0.15u l=0.23u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l299 lab=trim7}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l300 lab=trim4_b}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l301 lab=trim7}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l302 lab=trim4_b}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l308 lab=vss}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l309 lab=vss}
C {devices/lab_pin.sym} 1840 360 0 0 {name=l310 lab=select_n4}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l311 lab=select_n4}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 1880 360 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1880 510 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l316 lab=di_n}
C {devices/lab_pin.sym} 1980 570 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l318 lab=bank_n4}
C {devices/lab_pin.sym} 1740 510 0 0 {name=l319 lab=select_n4}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l320 lab=nor_n4}
N 1700 390 1700 420 {lab=nor_n4}
N 1700 480 1700 540 {lab=select_n4}
N 1700 510 1780 510 {lab=select_n4}
N 1780 510 1780 540 {lab=select_n4}
N 1880 390 1880 420 {lab=bank_n4}
N 1880 420 1880 450 {lab=bank_n4}
N 1880 420 1980 420 {lab=bank_n4}
N 1980 420 1980 540 {lab=bank_n4}
N 1980 420 2020 420 {lab=bank_n4}
N 1980 600 2020 600 {lab=bank_n4}
N 2020 600 2020 420 {lab=bank_n4}
C {pfet.sym} 2100 360 0 0 {name=Mnor_n5_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2100 450 0 0 {name=Mnor_n5_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2100 570 0 0 {name=Mnor_n5_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2180 570 0 0 {name=Mnor_n5_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2280 360 0 0 {name=Mline_n5_p w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2280 480 0 0 {name=Mline_n5_n w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2380 570 0 0 {name=Munit_n5 w=0.15u l=0.23u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l321 lab=trim7}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l322 lab=trim5_b}
C {devices/lab_pin.sym} 2080 570 0 0 {name=l323 lab=trim7}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l324 lab=trim5_b}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l328 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l329 lab=vss}
C {devices/lab_pin.sym} 2200 570 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 2200 600 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l332 lab=select_n5}
C {devices/lab_pin.sym} 2260 480 0 0 {name=l333 lab=select_n5}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l336 lab=vss}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l337 lab=vss}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l338 lab=di_n}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 2440 420 0 1 {name=l340 lab=bank_n5}
C {devices/lab_pin.sym} 2160 510 0 0 {name=l341 lab=select_n5}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l342 lab=nor_n5}
N 2120 390 2120 420 {lab=nor_n5}
N 2120 480 2120 540 {lab=select_n5}
N 2120 510 2200 510 {lab=select_n5}
N 2200 510 2200 540 {lab=select_n5}
N 2300 390 2300 420 {lab=bank_n5}
N 2300 420 2300 450 {lab=bank_n5}
N 2300 420 2400 420 {lab=bank_n5}
N 2400 420 2400 540 {lab=bank_n5}
N 2400 420 2440 420 {lab=bank_n5}
N 2400 600 2440 600 {lab=bank_n5}
N 2440 600 2440 420 {lab=bank_n5}
C {pfet.sym} 2520 360 0 0 {name=Mnor_n6_pa w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2520 450 0 0 {name=Mnor_n6_pb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2520 570 0 0 {name=Mnor_n6_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2600 570 0 0 {name=Mnor_n6_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2700 360 0 0 {name=Mline_n6_p w=0.3u l=0.13u ng=1 m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2700 480 0 0 {name=Mline_n6_n w=0.3u l=0.13u ng=1 m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2800 570 0 0 {name=Munit_n6 w=0.15u l=0.23u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2500 360 0 0 {name=l343 lab=trim7}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l344 lab=trim6_b}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l345 lab=trim7}
C {devices/lab_pin.sym} 2580 570 0 0 {name=l346 lab=trim6_b}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 2540 360 0 1 {name=l348 lab=vdd}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l352 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l353 lab=vss}
C {devices/lab_pin.sym} 2680 360 0 0 {name=l354 lab=select_n6}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l355 lab=select_n6}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l356 lab=vdd}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l358 lab=vss}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 2780 570 0 0 {name=l360 lab=di_n}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 2860 420 0 1 {name=l362 lab=bank_n6}
C {devices/lab_pin.sym} 2580 510 0 0 {name=l363 lab=select_n6}
C {devices/lab_pin.sym} 2540 420 0 1 {name=l364 lab=nor_n6}
N 2540 390 2540 420 {lab=nor_n6}
N 2540 480 2540 540 {lab=select_n6}
N 2540 510 2620 510 {lab=select_n6}
N 2620 510 2620 540 {lab=select_n6}
N 2720 390 2720 420 {lab=bank_n6}
N 2720 420 2720 450 {lab=bank_n6}
N 2720 420 2820 420 {lab=bank_n6}
N 2820 420 2820 540 {lab=bank_n6}
N 2820 420 2860 420 {lab=bank_n6}
N 2820 600 2860 600 {lab=bank_n6}
N 2860 600 2860 420 {lab=bank_n6}
