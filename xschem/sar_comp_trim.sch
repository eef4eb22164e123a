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
T {minimum: the line is static during a conversion} -140 -80 0 0 0.2 0.2 {}
T {sign inverter, minimum} -560 330 0 0 0.2 0.2 {}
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
C {pfet.sym} -480 420 0 0 {name=Msign_p w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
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
C {pfet.sym} 0 0 0 0 {name=Mnand_p0_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 80 0 0 0 {name=Mnand_p0_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 120 0 0 {name=Mnand_p0_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 210 0 0 {name=Mnand_p0_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 180 120 0 0 {name=Munit_p0 w=0.15u l=0.23u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=trim7}
C {devices/lab_pin.sym} 60 0 0 0 {name=l9 lab=trim0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=trim7}
C {devices/lab_pin.sym} -20 210 0 0 {name=l11 lab=trim0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 200 120 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 160 120 0 0 {name=l20 lab=di_p}
C {devices/lab_pin.sym} 240 60 0 1 {name=l21 lab=bank_p0}
C {devices/lab_pin.sym} 20 150 0 0 {name=l22 lab=nand_p0}
N 20 30 20 60 {lab=bank_p0}
N 100 30 100 60 {lab=bank_p0}
N 20 60 100 60 {lab=bank_p0}
N 100 60 200 60 {lab=bank_p0}
N 20 60 20 90 {lab=bank_p0}
N 200 60 200 90 {lab=bank_p0}
N 200 150 240 150 {lab=bank_p0}
N 240 150 240 60 {lab=bank_p0}
N 200 60 240 60 {lab=bank_p0}
N 20 150 20 180 {lab=nand_p0}
C {pfet.sym} 320 0 0 0 {name=Mnand_p1_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 400 0 0 0 {name=Mnand_p1_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 320 120 0 0 {name=Mnand_p1_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 320 210 0 0 {name=Mnand_p1_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 500 120 0 0 {name=Munit_p1 w=0.15u l=0.23u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 300 0 0 0 {name=l23 lab=trim7}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 lab=trim1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l25 lab=trim7}
C {devices/lab_pin.sym} 300 210 0 0 {name=l26 lab=trim1}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 340 120 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 210 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 340 240 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 120 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 480 120 0 0 {name=l35 lab=di_p}
C {devices/lab_pin.sym} 560 60 0 1 {name=l36 lab=bank_p1}
C {devices/lab_pin.sym} 340 150 0 0 {name=l37 lab=nand_p1}
N 340 30 340 60 {lab=bank_p1}
N 420 30 420 60 {lab=bank_p1}
N 340 60 420 60 {lab=bank_p1}
N 420 60 520 60 {lab=bank_p1}
N 340 60 340 90 {lab=bank_p1}
N 520 60 520 90 {lab=bank_p1}
N 520 150 560 150 {lab=bank_p1}
N 560 150 560 60 {lab=bank_p1}
N 520 60 560 60 {lab=bank_p1}
N 340 150 340 180 {lab=nand_p1}
C {pfet.sym} 640 0 0 0 {name=Mnand_p2_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 720 0 0 0 {name=Mnand_p2_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 640 120 0 0 {name=Mnand_p2_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 640 210 0 0 {name=Mnand_p2_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 820 120 0 0 {name=Munit_p2 w=0.15u l=0.23u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 620 0 0 0 {name=l38 lab=trim7}
C {devices/lab_pin.sym} 700 0 0 0 {name=l39 lab=trim2}
C {devices/lab_pin.sym} 620 120 0 0 {name=l40 lab=trim7}
C {devices/lab_pin.sym} 620 210 0 0 {name=l41 lab=trim2}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 660 120 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 660 210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 240 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 840 120 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 800 120 0 0 {name=l50 lab=di_p}
C {devices/lab_pin.sym} 880 60 0 1 {name=l51 lab=bank_p2}
C {devices/lab_pin.sym} 660 150 0 0 {name=l52 lab=nand_p2}
N 660 30 660 60 {lab=bank_p2}
N 740 30 740 60 {lab=bank_p2}
N 660 60 740 60 {lab=bank_p2}
N 740 60 840 60 {lab=bank_p2}
N 660 60 660 90 {lab=bank_p2}
N 840 60 840 90 {lab=bank_p2}
N 840 150 880 150 {lab=bank_p2}
N 880 150 880 60 {lab=bank_p2}
N 840 60 880 60 {lab=bank_p2}
N 660 150 660 180 {lab=nand_p2}
C {pfet.sym} 960 0 0 0 {name=Mnand_p3_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1040 0 0 0 {name=Mnand_p3_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 960 120 0 0 {name=Mnand_p3_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 960 210 0 0 {name=Mnand_p3_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1140 120 0 0 {name=Munit_p3 w=0.15u l=0.23u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 940 0 0 0 {name=l53 lab=trim7}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l54 lab=trim3}
C {devices/lab_pin.sym} 940 120 0 0 {name=l55 lab=trim7}
C {devices/lab_pin.sym} 940 210 0 0 {name=l56 lab=trim3}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 980 120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 980 210 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 980 240 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1160 120 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l65 lab=di_p}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l66 lab=bank_p3}
C {devices/lab_pin.sym} 980 150 0 0 {name=l67 lab=nand_p3}
N 980 30 980 60 {lab=bank_p3}
N 1060 30 1060 60 {lab=bank_p3}
N 980 60 1060 60 {lab=bank_p3}
N 1060 60 1160 60 {lab=bank_p3}
N 980 60 980 90 {lab=bank_p3}
N 1160 60 1160 90 {lab=bank_p3}
N 1160 150 1200 150 {lab=bank_p3}
N 1200 150 1200 60 {lab=bank_p3}
N 1160 60 1200 60 {lab=bank_p3}
N 980 150 980 180 {lab=nand_p3}
C {pfet.sym} 1280 0 0 0 {name=Mnand_p4_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1360 0 0 0 {name=Mnand_p4_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1280 120 0 0 {name=Mnand_p4_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1280 210 0 0 {name=Mnand_p4_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1460 120 0 0 {name=Munit_p4 w=0.15u l=0.23u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l68 lab=trim7}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l69 lab=trim4}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l70 lab=trim7}
C {devices/lab_pin.sym} 1260 210 0 0 {name=l71 lab=trim4}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1480 120 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1440 120 0 0 {name=l80 lab=di_p}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l81 lab=bank_p4}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l82 lab=nand_p4}
N 1300 30 1300 60 {lab=bank_p4}
N 1380 30 1380 60 {lab=bank_p4}
N 1300 60 1380 60 {lab=bank_p4}
N 1380 60 1480 60 {lab=bank_p4}
N 1300 60 1300 90 {lab=bank_p4}
N 1480 60 1480 90 {lab=bank_p4}
N 1480 150 1520 150 {lab=bank_p4}
N 1520 150 1520 60 {lab=bank_p4}
N 1480 60 1520 60 {lab=bank_p4}
N 1300 150 1300 180 {lab=nand_p4}
C {pfet.sym} 1600 0 0 0 {name=Mnand_p5_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1680 0 0 0 {name=Mnand_p5_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1600 120 0 0 {name=Mnand_p5_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1600 210 0 0 {name=Mnand_p5_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1780 120 0 0 {name=Munit_p5 w=0.15u l=0.23u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l83 lab=trim7}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l84 lab=trim5}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l85 lab=trim7}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l86 lab=trim5}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1800 120 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1760 120 0 0 {name=l95 lab=di_p}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l96 lab=bank_p5}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l97 lab=nand_p5}
N 1620 30 1620 60 {lab=bank_p5}
N 1700 30 1700 60 {lab=bank_p5}
N 1620 60 1700 60 {lab=bank_p5}
N 1700 60 1800 60 {lab=bank_p5}
N 1620 60 1620 90 {lab=bank_p5}
N 1800 60 1800 90 {lab=bank_p5}
N 1800 150 1840 150 {lab=bank_p5}
N 1840 150 1840 60 {lab=bank_p5}
N 1800 60 1840 60 {lab=bank_p5}
N 1620 150 1620 180 {lab=nand_p5}
C {pfet.sym} 1920 0 0 0 {name=Mnand_p6_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2000 0 0 0 {name=Mnand_p6_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1920 120 0 0 {name=Mnand_p6_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1920 210 0 0 {name=Mnand_p6_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2100 120 0 0 {name=Munit_p6 w=0.15u l=0.23u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l98 lab=trim7}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l99 lab=trim6}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l100 lab=trim7}
C {devices/lab_pin.sym} 1900 210 0 0 {name=l101 lab=trim6}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l110 lab=di_p}
C {devices/lab_pin.sym} 2160 60 0 1 {name=l111 lab=bank_p6}
C {devices/lab_pin.sym} 1940 150 0 0 {name=l112 lab=nand_p6}
N 1940 30 1940 60 {lab=bank_p6}
N 2020 30 2020 60 {lab=bank_p6}
N 1940 60 2020 60 {lab=bank_p6}
N 2020 60 2120 60 {lab=bank_p6}
N 1940 60 1940 90 {lab=bank_p6}
N 2120 60 2120 90 {lab=bank_p6}
N 2120 150 2160 150 {lab=bank_p6}
N 2160 150 2160 60 {lab=bank_p6}
N 2120 60 2160 60 {lab=bank_p6}
N 1940 150 1940 180 {lab=nand_p6}
C {pfet.sym} 0 420 0 0 {name=Mnand_n0_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 80 420 0 0 {name=Mnand_n0_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 540 0 0 {name=Mnand_n0_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 0 630 0 0 {name=Mnand_n0_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 180 540 0 0 {name=Munit_n0 w=0.15u l=0.23u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 420 0 0 {name=l113 lab=trim7_b}
C {devices/lab_pin.sym} 60 420 0 0 {name=l114 lab=trim0}
C {devices/lab_pin.sym} -20 540 0 0 {name=l115 lab=trim7_b}
C {devices/lab_pin.sym} -20 630 0 0 {name=l116 lab=trim0}
C {devices/lab_pin.sym} 20 390 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 100 390 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 100 420 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 540 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 200 540 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 160 540 0 0 {name=l125 lab=di_n}
C {devices/lab_pin.sym} 240 480 0 1 {name=l126 lab=bank_n0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l127 lab=nand_n0}
N 20 450 20 480 {lab=bank_n0}
N 100 450 100 480 {lab=bank_n0}
N 20 480 100 480 {lab=bank_n0}
N 100 480 200 480 {lab=bank_n0}
N 20 480 20 510 {lab=bank_n0}
N 200 480 200 510 {lab=bank_n0}
N 200 570 240 570 {lab=bank_n0}
N 240 570 240 480 {lab=bank_n0}
N 200 480 240 480 {lab=bank_n0}
N 20 570 20 600 {lab=nand_n0}
C {pfet.sym} 320 420 0 0 {name=Mnand_n1_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 400 420 0 0 {name=Mnand_n1_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 320 540 0 0 {name=Mnand_n1_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 320 630 0 0 {name=Mnand_n1_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 500 540 0 0 {name=Munit_n1 w=0.15u l=0.23u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 300 420 0 0 {name=l128 lab=trim7_b}
C {devices/lab_pin.sym} 380 420 0 0 {name=l129 lab=trim1}
C {devices/lab_pin.sym} 300 540 0 0 {name=l130 lab=trim7_b}
C {devices/lab_pin.sym} 300 630 0 0 {name=l131 lab=trim1}
C {devices/lab_pin.sym} 340 390 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 340 420 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 420 420 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 340 540 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 340 630 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 340 660 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 520 540 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 480 540 0 0 {name=l140 lab=di_n}
C {devices/lab_pin.sym} 560 480 0 1 {name=l141 lab=bank_n1}
C {devices/lab_pin.sym} 340 570 0 0 {name=l142 lab=nand_n1}
N 340 450 340 480 {lab=bank_n1}
N 420 450 420 480 {lab=bank_n1}
N 340 480 420 480 {lab=bank_n1}
N 420 480 520 480 {lab=bank_n1}
N 340 480 340 510 {lab=bank_n1}
N 520 480 520 510 {lab=bank_n1}
N 520 570 560 570 {lab=bank_n1}
N 560 570 560 480 {lab=bank_n1}
N 520 480 560 480 {lab=bank_n1}
N 340 570 340 600 {lab=nand_n1}
C {pfet.sym} 640 420 0 0 {name=Mnand_n2_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 720 420 0 0 {name=Mnand_n2_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 640 540 0 0 {name=Mnand_n2_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 640 630 0 0 {name=Mnand_n2_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 820 540 0 0 {name=Munit_n2 w=0.15u l=0.23u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 620 420 0 0 {name=l143 lab=trim7_b}
C {devices/lab_pin.sym} 700 420 0 0 {name=l144 lab=trim2}
C {devices/lab_pin.sym} 620 540 0 0 {name=l145 lab=trim7_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l146 lab=trim2}
C {devices/lab_pin.sym} 660 390 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 740 390 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 660 420 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 740 420 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 660 540 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 660 630 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 660 660 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 840 540 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 800 540 0 0 {name=l155 lab=di_n}
C {devices/lab_pin.sym} 880 480 0 1 {name=l156 lab=bank_n2}
C {devices/lab_pin.sym} 660 570 0 0 {name=l157 lab=nand_n2}
N 660 450 660 480 {lab=bank_n2}
N 740 450 740 480 {lab=bank_n2}
N 660 480 740 480 {lab=bank_n2}
N 740 480 840 480 {lab=bank_n2}
N 660 480 660 510 {lab=bank_n2}
N 840 480 840 510 {lab=bank_n2}
N 840 570 880 570 {lab=bank_n2}
N 880 570 880 480 {lab=bank_n2}
N 840 480 880 480 {lab=bank_n2}
N 660 570 660 600 {lab=nand_n2}
C {pfet.sym} 960 420 0 0 {name=Mnand_n3_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1040 420 0 0 {name=Mnand_n3_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 960 540 0 0 {name=Mnand_n3_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 960 630 0 0 {name=Mnand_n3_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1140 540 0 0 {name=Munit_n3 w=0.15u l=0.23u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 940 420 0 0 {name=l158 lab=trim7_b}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l159 lab=trim3}
C {devices/lab_pin.sym} 940 540 0 0 {name=l160 lab=trim7_b}
C {devices/lab_pin.sym} 940 630 0 0 {name=l161 lab=trim3}
C {devices/lab_pin.sym} 980 390 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 980 420 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 980 540 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 980 630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 980 660 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l170 lab=di_n}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l171 lab=bank_n3}
C {devices/lab_pin.sym} 980 570 0 0 {name=l172 lab=nand_n3}
N 980 450 980 480 {lab=bank_n3}
N 1060 450 1060 480 {lab=bank_n3}
N 980 480 1060 480 {lab=bank_n3}
N 1060 480 1160 480 {lab=bank_n3}
N 980 480 980 510 {lab=bank_n3}
N 1160 480 1160 510 {lab=bank_n3}
N 1160 570 1200 570 {lab=bank_n3}
N 1200 570 1200 480 {lab=bank_n3}
N 1160 480 1200 480 {lab=bank_n3}
N 980 570 980 600 {lab=nand_n3}
C {pfet.sym} 1280 420 0 0 {name=Mnand_n4_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1360 420 0 0 {name=Mnand_n4_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1280 540 0 0 {name=Mnand_n4_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1280 630 0 0 {name=Mnand_n4_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1460 540 0 0 {name=Munit_n4 w=0.15u l=0.23u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l173 lab=trim7_b}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l174 lab=trim4}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l175 lab=trim7_b}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l176 lab=trim4}
C {devices/lab_pin.sym} 1300 390 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1480 540 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 1440 540 0 0 {name=l185 lab=di_n}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l186 lab=bank_n4}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l187 lab=nand_n4}
N 1300 450 1300 480 {lab=bank_n4}
N 1380 450 1380 480 {lab=bank_n4}
N 1300 480 1380 480 {lab=bank_n4}
N 1380 480 1480 480 {lab=bank_n4}
N 1300 480 1300 510 {lab=bank_n4}
N 1480 480 1480 510 {lab=bank_n4}
N 1480 570 1520 570 {lab=bank_n4}
N 1520 570 1520 480 {lab=bank_n4}
N 1480 480 1520 480 {lab=bank_n4}
N 1300 570 1300 600 {lab=nand_n4}
C {pfet.sym} 1600 420 0 0 {name=Mnand_n5_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 1680 420 0 0 {name=Mnand_n5_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1600 540 0 0 {name=Mnand_n5_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1600 630 0 0 {name=Mnand_n5_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1780 540 0 0 {name=Munit_n5 w=0.15u l=0.23u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l188 lab=trim7_b}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l189 lab=trim5}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l190 lab=trim7_b}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l191 lab=trim5}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1700 390 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 1800 540 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1760 540 0 0 {name=l200 lab=di_n}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l201 lab=bank_n5}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l202 lab=nand_n5}
N 1620 450 1620 480 {lab=bank_n5}
N 1700 450 1700 480 {lab=bank_n5}
N 1620 480 1700 480 {lab=bank_n5}
N 1700 480 1800 480 {lab=bank_n5}
N 1620 480 1620 510 {lab=bank_n5}
N 1800 480 1800 510 {lab=bank_n5}
N 1800 570 1840 570 {lab=bank_n5}
N 1840 570 1840 480 {lab=bank_n5}
N 1800 480 1840 480 {lab=bank_n5}
N 1620 570 1620 600 {lab=nand_n5}
C {pfet.sym} 1920 420 0 0 {name=Mnand_n6_pa w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 2000 420 0 0 {name=Mnand_n6_pb w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1920 540 0 0 {name=Mnand_n6_na w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1920 630 0 0 {name=Mnand_n6_nb w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 2100 540 0 0 {name=Munit_n6 w=0.15u l=0.23u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l203 lab=trim7_b}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l204 lab=trim6}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l205 lab=trim7_b}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l206 lab=trim6}
C {devices/lab_pin.sym} 1940 390 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1940 540 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l215 lab=di_n}
C {devices/lab_pin.sym} 2160 480 0 1 {name=l216 lab=bank_n6}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l217 lab=nand_n6}
N 1940 450 1940 480 {lab=bank_n6}
N 2020 450 2020 480 {lab=bank_n6}
N 1940 480 2020 480 {lab=bank_n6}
N 2020 480 2120 480 {lab=bank_n6}
N 1940 480 1940 510 {lab=bank_n6}
N 2120 480 2120 510 {lab=bank_n6}
N 2120 570 2160 570 {lab=bank_n6}
N 2160 570 2160 480 {lab=bank_n6}
N 2120 480 2160 480 {lab=bank_n6}
N 1940 570 1940 600 {lab=nand_n6}
