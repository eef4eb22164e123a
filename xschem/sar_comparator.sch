v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_comparator.sch ----------------------------------------------
Double-tail comparator with switched integration
----------------------------------------------------------------} -1220 -900 0 0 0.3 0.3 {}

T {Cascodes and precharge release} -420 -1180 0 0 0.25 0.25 {}
T {Integration starts when release rises, about 1.9 ns after evalb falls at ss, 1.08 V, -20 C. By then the
top plates have settled from the tail's turn-on, and the cascodes keep the falling di nodes off them.} -420 -1150 0 0 0.2 0.2 {}
T {W as the pair's fingers
at 0.13 um: little C on di} -340 -1000 0 1 0.2 0.2 {}
T {as Mcas_p} 340 -1000 0 0 0.2 0.2 {}
T {L 3 um: slow rise of release_slow
sets the delay, fast fall resets} 460 -950 0 1 0.2 0.2 {}
T {two fast stages give release
a sharp edge (0.1 ns)} 940 -950 0 0 0.2 0.2 {}

T {First stage} -240 -720 0 0 0.25 0.25 {}
T {holds di_p within 40 mV of vdd
against the pair's current until release} -180 -555 0 1 0.2 0.2 {}
T {as Mpre_p} 180 -555 0 0 0.2 0.2 {}
T {W L = 8 um2: offset sigma
near 2.6 mV; wide for gm/Id} -170 -370 0 1 0.2 0.2 {}
T {as Min_p} 170 -370 0 0 0.2 0.2 {}
T {long: low-noise current,
T_int near 4 ns at tt} -90 -185 0 1 0.2 0.2 {}
T {adds the fast-mode current, W 0.7 um
for the trim banks' load on di} 90 -185 0 0 0.2 0.2 {}

T {Integration capacitance, p side} -1220 -580 0 0 0.25 0.25 {}
T {In fast-mode reset Mequal shorts Clow, so low_p follows di_p within the rails.} -1220 -545 0 0 0.2 0.2 {}
T {added in low-noise mode, side
3.6 um for a noise ratio near 0.6} -665 -330 0 0 0.2 0.2 {}
T {bottom-plate switch,
full Vgs at any di level} -620 -175 0 0 0.2 0.2 {}
T {minimum: equalises Clow in the
15 ns reset, adds little C} -1040 -395 0 1 0.2 0.2 {}
T {as Mequal_pa} -1040 -275 0 1 0.2 0.2 {}

T {Integration capacitance, n side} 440 -580 0 0 0.25 0.25 {}
T {as Clow_p} 695 -330 0 0 0.2 0.2 {}
T {as Mlow_p} 620 -175 0 1 0.2 0.2 {}
T {as Mequal_pa} 1040 -395 0 0 0.2 0.2 {}
T {as Mequal_pa} 1040 -275 0 0 0.2 0.2 {}

T {Fast-tail gate} 1260 -720 0 0 0.25 0.25 {}
T {eval_fast = eval and not lownoise, low again as soon as evalb rises} 1260 -685 0 0 0.2 0.2 {}
T {minimum NOR} 1500 -555 0 0 0.2 0.2 {}
T {as Mgate_pa} 1480 -420 0 0 0.2 0.2 {}
T {minimum NOR} 1300 -270 0 1 0.2 0.2 {}
T {as Mgate_na} 1710 -270 0 0 0.2 0.2 {}

T {Second stage} -560 40 0 0 0.25 0.25 {}
T {decision in 2.1 ns at
ss, 1.08 V, -20 C} 80 165 0 0 0.2 0.2 {}
T {W and L doubled to halve
the latch share of the offset} -230 305 0 1 0.2 0.2 {}
T {as Mlatch_pp} 210 305 0 0 0.2 0.2 {}
T {as Mlatch_pp, half the width} -180 475 0 1 0.2 0.2 {}
T {as Mlatch_np} 180 475 0 0 0.2 0.2 {}
T {second-stage input: L 0.4 um for
offset, W 2 um sets the di trip
near 0.45 V in fast mode} -520 475 0 1 0.2 0.2 {}
T {as Mreset_p} 520 475 0 0 0.2 0.2 {}

N -220 -380 -160 -380 {lab=inp}
N 160 -380 220 -380 {lab=inn}
N -140 -200 -80 -200 {lab=eval}
N -240 -620 -160 -620 {lab=vdd}
N -160 -620 -120 -620 {lab=vdd}
N -120 -620 120 -620 {lab=vdd}
N 120 -620 160 -620 {lab=vdd}
N -120 -620 -120 -570 {lab=vdd}
N -160 -540 -120 -540 {lab=vdd}
N -160 -620 -160 -540 {lab=vdd}
N 120 -620 120 -570 {lab=vdd}
N 120 -540 160 -540 {lab=vdd}
N 160 -620 160 -540 {lab=vdd}
N -80 -540 80 -540 {lab=release}
N -120 -510 -120 -460 {lab=di_p}
N -120 -430 -120 -410 {lab=cas_p}
N -460 -460 -120 -460 {lab=di_p}
N -680 -460 -460 -460 {lab=di_p}
N -900 -460 -680 -460 {lab=di_p}
N 120 -510 120 -460 {lab=di_n}
N 120 -430 120 -410 {lab=cas_n}
N 120 -460 460 -460 {lab=di_n}
N 460 -460 680 -460 {lab=di_n}
N 680 -460 900 -460 {lab=di_n}
N -120 -380 -80 -380 {lab=vss}
N 80 -380 120 -380 {lab=vss}
N -120 -350 -120 -300 {lab=tail}
N 120 -350 120 -300 {lab=tail}
N -120 -300 -40 -300 {lab=tail}
N -40 -300 40 -300 {lab=tail}
N 40 -300 120 -300 {lab=tail}
N -40 -300 -40 -230 {lab=tail}
N 40 -300 40 -230 {lab=tail}
N -40 -170 -40 -80 {lab=vss}
N 40 -170 40 -80 {lab=vss}
N -40 -200 0 -200 {lab=vss}
N 0 -200 40 -200 {lab=vss}
N 0 -200 0 -80 {lab=vss}
N -780 -80 -680 -80 {lab=vss}
N -680 -80 -640 -80 {lab=vss}
N -640 -80 -460 -80 {lab=vss}
N -460 -80 -40 -80 {lab=vss}
N -40 -80 0 -80 {lab=vss}
N 0 -80 40 -80 {lab=vss}
N 40 -80 460 -80 {lab=vss}
N 460 -80 640 -80 {lab=vss}
N 640 -80 680 -80 {lab=vss}
N -680 -460 -680 -410 {lab=di_p}
N -680 -350 -680 -220 {lab=low_p}
N -680 -220 -680 -190 {lab=low_p}
N -680 -130 -680 -80 {lab=vss}
N -680 -160 -640 -160 {lab=vss}
N -640 -160 -640 -80 {lab=vss}
N -900 -220 -680 -220 {lab=low_p}
N -900 -230 -900 -220 {lab=low_p}
N -900 -460 -900 -410 {lab=di_p}
N -900 -350 -900 -290 {lab=equal_mid_p}
N -900 -380 -860 -380 {lab=vdd}
N -900 -260 -860 -260 {lab=vdd}
N 680 -460 680 -410 {lab=di_n}
N 680 -350 680 -220 {lab=low_n}
N 680 -220 680 -190 {lab=low_n}
N 680 -130 680 -80 {lab=vss}
N 640 -160 680 -160 {lab=vss}
N 640 -160 640 -80 {lab=vss}
N 680 -220 900 -220 {lab=low_n}
N 900 -230 900 -220 {lab=low_n}
N 900 -460 900 -410 {lab=di_n}
N 900 -350 900 -290 {lab=equal_mid_n}
N 860 -380 900 -380 {lab=vdd}
N 860 -260 900 -260 {lab=vdd}
N 1260 -540 1320 -540 {lab=lownoise}
N 1320 -540 1380 -540 {lab=lownoise}
N 1320 -540 1320 -280 {lab=lownoise}
N 1320 -280 1380 -280 {lab=lownoise}
N 1360 -620 1420 -620 {lab=vdd}
N 1420 -620 1480 -620 {lab=vdd}
N 1420 -620 1420 -570 {lab=vdd}
N 1420 -540 1480 -540 {lab=vdd}
N 1480 -620 1480 -540 {lab=vdd}
N 1420 -510 1420 -460 {lab=gate_mid}
N 1380 -430 1420 -430 {lab=vdd}
N 1420 -400 1420 -360 {lab=eval_fast}
N 1420 -360 1420 -310 {lab=eval_fast}
N 1420 -360 1620 -360 {lab=eval_fast}
N 1620 -360 1620 -310 {lab=eval_fast}
N 1420 -250 1420 -200 {lab=vss}
N 1420 -280 1460 -280 {lab=vss}
N 1460 -280 1460 -200 {lab=vss}
N 1620 -250 1620 -200 {lab=vss}
N 1580 -280 1620 -280 {lab=vss}
N 1580 -280 1580 -200 {lab=vss}
N 1360 -200 1420 -200 {lab=vss}
N 1420 -200 1460 -200 {lab=vss}
N 1460 -200 1580 -200 {lab=vss}
N 1580 -200 1620 -200 {lab=vss}
N 1460 -430 1700 -430 {lab=evalb}
N 1660 -280 1700 -280 {lab=evalb}
N 1700 -430 1700 -280 {lab=evalb}
N 1700 -430 1760 -430 {lab=evalb}
N -80 100 0 100 {lab=vdd}
N 0 100 60 100 {lab=vdd}
N 0 100 0 150 {lab=vdd}
N 0 180 60 180 {lab=vdd}
N 60 100 60 180 {lab=vdd}
N 0 210 0 260 {lab=tail_latch}
N -120 260 0 260 {lab=tail_latch}
N 0 260 120 260 {lab=tail_latch}
N -120 260 -120 290 {lab=tail_latch}
N 120 260 120 290 {lab=tail_latch}
N -160 320 -120 320 {lab=vdd}
N 120 320 160 320 {lab=vdd}
N -120 350 -120 390 {lab=outp}
N -120 390 -120 410 {lab=outp}
N -120 410 -120 430 {lab=outp}
N 120 350 120 370 {lab=outn}
N 120 370 120 390 {lab=outn}
N 120 390 120 430 {lab=outn}
N -80 320 -40 320 {lab=outn}
N -80 460 -40 460 {lab=outn}
N -40 320 -40 370 {lab=outn}
N -40 370 -40 460 {lab=outn}
N 40 320 80 320 {lab=outp}
N 40 460 80 460 {lab=outp}
N 40 320 40 410 {lab=outp}
N 40 410 40 460 {lab=outp}
N -40 370 120 370 {lab=outn}
N -120 410 40 410 {lab=outp}
N -460 390 -120 390 {lab=outp}
N -560 390 -460 390 {lab=outp}
N -460 390 -460 430 {lab=outp}
N 120 390 460 390 {lab=outn}
N 460 390 560 390 {lab=outn}
N 460 390 460 430 {lab=outn}
N -120 490 -120 560 {lab=vss}
N -160 460 -120 460 {lab=vss}
N -160 460 -160 560 {lab=vss}
N 120 490 120 560 {lab=vss}
N 120 460 160 460 {lab=vss}
N 160 460 160 560 {lab=vss}
N -460 490 -460 560 {lab=vss}
N -460 460 -420 460 {lab=vss}
N -420 460 -420 560 {lab=vss}
N 460 490 460 560 {lab=vss}
N 420 460 460 460 {lab=vss}
N 420 460 420 560 {lab=vss}
N -540 560 -460 560 {lab=vss}
N -460 560 -420 560 {lab=vss}
N -420 560 -160 560 {lab=vss}
N -160 560 -120 560 {lab=vss}
N -120 560 120 560 {lab=vss}
N 120 560 160 560 {lab=vss}
N 160 560 420 560 {lab=vss}
N 420 560 460 560 {lab=vss}

C {devices/ipin.sym} -220 -380 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 220 -380 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} -140 -200 0 0 {name=p3 lab=eval}
C {devices/ipin.sym} 1760 -430 0 1 {name=p4 lab=evalb}
C {devices/ipin.sym} 1260 -540 0 0 {name=p5 lab=lownoise}
C {devices/opin.sym} -560 390 0 1 {name=p6 lab=outp}
C {devices/opin.sym} 560 390 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -240 -620 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -780 -80 0 1 {name=p9 lab=vss}

C {pfet.sym} -100 -540 0 1 {name=Mpre_p w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} 100 -540 0 0 {name=Mpre_n w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} -140 -380 0 0 {name=Min_p w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {nfet.sym} 140 -380 0 1 {name=Min_n w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {nfet.sym} -60 -200 0 0 {name=Mtail_low w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 60 -200 0 1 {name=Mtail_fast w=0.7u l=0.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {sg13g2_pr/cap_cmim.sym} -680 -380 0 0 {name=Clow_p model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 -380 0 0 {name=Clow_n model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {nfet.sym} -700 -160 0 0 {name=Mlow_p w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 700 -160 0 1 {name=Mlow_n w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 1400 -540 0 0 {name=Mgate_pa w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 1440 -430 0 1 {name=Mgate_pb w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 1400 -280 0 0 {name=Mgate_na w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 1640 -280 0 1 {name=Mgate_nb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} -20 180 0 0 {name=Mtail_latch w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} -100 320 0 1 {name=Mlatch_pp w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} 100 320 0 0 {name=Mlatch_pn w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} -100 460 0 1 {name=Mlatch_np w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 100 460 0 0 {name=Mlatch_nn w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} -480 460 0 0 {name=Mreset_p w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} 480 460 0 1 {name=Mreset_n w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} -920 -380 0 0 {name=Mequal_pa w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} -920 -260 0 0 {name=Mequal_pb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 920 -380 0 1 {name=Mequal_na w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 920 -260 0 1 {name=Mequal_nb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}

C {devices/lab_wire.sym} 0 -540 0 0 {name=l1 lab=release}
C {devices/lab_wire.sym} -300 -460 0 0 {name=l33 lab=di_p}
C {devices/lab_wire.sym} 300 -460 0 0 {name=l34 lab=di_n}
C {devices/lab_pin.sym} -80 -380 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l3 lab=vss}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l4 lab=tail}
C {devices/lab_pin.sym} 80 -200 2 0 {name=l5 lab=eval_fast}
C {devices/lab_wire.sym} -790 -220 0 0 {name=l6 lab=low_p}
C {devices/lab_wire.sym} -900 -320 0 1 {name=l7 lab=equal_mid_p}
C {devices/lab_pin.sym} -720 -160 0 0 {name=l8 lab=lownoise}
C {devices/lab_pin.sym} -940 -380 0 0 {name=l9 lab=lownoise}
C {devices/lab_pin.sym} -940 -260 0 0 {name=l10 lab=eval}
C {devices/lab_pin.sym} -860 -380 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -860 -260 2 0 {name=l12 lab=vdd}
C {devices/lab_wire.sym} 790 -220 0 0 {name=l13 lab=low_n}
C {devices/lab_wire.sym} 900 -320 0 0 {name=l14 lab=equal_mid_n}
C {devices/lab_pin.sym} 720 -160 2 0 {name=l15 lab=lownoise}
C {devices/lab_pin.sym} 940 -380 2 0 {name=l16 lab=lownoise}
C {devices/lab_pin.sym} 940 -260 2 0 {name=l17 lab=eval}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 860 -260 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1360 -620 0 0 {name=l20 lab=vdd}
C {devices/lab_wire.sym} 1420 -485 0 1 {name=l21 lab=gate_mid}
C {devices/lab_pin.sym} 1380 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_wire.sym} 1520 -360 0 0 {name=l23 lab=eval_fast}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -40 180 0 0 {name=l26 lab=evalb}
C {devices/lab_wire.sym} -60 260 0 0 {name=l27 lab=tail_latch}
C {devices/lab_pin.sym} -160 320 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 160 320 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -500 460 0 0 {name=l30 lab=di_p}
C {devices/lab_pin.sym} 500 460 2 0 {name=l31 lab=di_n}
C {devices/lab_pin.sym} -540 560 0 0 {name=l32 lab=vss}
N -280 -1030 -280 -1060 {lab=di_p}
N -320 -1000 -360 -1000 {lab=vdd}
N -280 -970 -280 -940 {lab=cas_p}
N -280 -1000 -240 -1000 {lab=vss}
N 280 -1030 280 -1060 {lab=di_n}
N 320 -1000 360 -1000 {lab=vdd}
N 280 -970 280 -940 {lab=cas_n}
N 280 -1000 240 -1000 {lab=vss}
N 720 -1090 720 -1120 {lab=vdd}
N 720 -1060 760 -1060 {lab=vdd}
N 720 -1030 720 -1010 {lab=release_b}
N 720 -1010 720 -990 {lab=release_b}
N 720 -930 720 -900 {lab=vss}
N 720 -960 760 -960 {lab=vss}
N 680 -1060 680 -1010 {lab=release_slow}
N 680 -1010 680 -960 {lab=release_slow}
N 520 -1010 680 -1010 {lab=release_slow}
N 920 -1090 920 -1120 {lab=vdd}
N 920 -1060 960 -1060 {lab=vdd}
N 920 -1030 920 -1010 {lab=release}
N 920 -1010 920 -990 {lab=release}
N 920 -930 920 -900 {lab=vss}
N 920 -960 960 -960 {lab=vss}
N 880 -1060 880 -1010 {lab=release_b}
N 880 -1010 880 -960 {lab=release_b}
N 720 -1010 880 -1010 {lab=release_b}
N 920 -1010 1000 -1010 {lab=release}
C {nfet.sym} -300 -1000 0 0 {name=Mcas_p w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {nfet.sym} 300 -1000 0 1 {name=Mcas_n w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {pfet.sym} 700 -1060 0 0 {name=Mrelease_inv_p w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 700 -960 0 0 {name=Mrelease_inv_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {pfet.sym} 900 -1060 0 0 {name=Mrelease_drv_p w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 900 -960 0 0 {name=Mrelease_drv_n w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l100 lab=cas_p}
C {devices/lab_pin.sym} 120 -430 2 0 {name=l101 lab=cas_n}
C {devices/lab_pin.sym} -280 -1060 0 0 {name=l102 lab=di_p}
C {devices/lab_pin.sym} -360 -1000 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} -280 -940 0 0 {name=l104 lab=cas_p}
C {devices/lab_pin.sym} -240 -1000 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 280 -1060 2 0 {name=l106 lab=di_n}
C {devices/lab_pin.sym} 360 -1000 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 280 -940 2 0 {name=l108 lab=cas_n}
C {devices/lab_pin.sym} 240 -1000 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 720 -1120 2 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 760 -1060 2 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 720 -900 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 760 -960 2 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 920 -1120 2 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 960 -1060 2 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 920 -900 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 960 -960 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1000 -1010 2 0 {name=l119 lab=release}
C {devices/lab_wire.sym} 800 -1010 0 0 {name=l140 lab=release_b}
N 520 -1090 520 -1120 {lab=vdd}
N 520 -1060 560 -1060 {lab=vdd}
N 520 -1030 520 -1010 {lab=release_slow}
N 520 -1010 520 -990 {lab=release_slow}
N 520 -930 520 -900 {lab=vss}
N 520 -960 560 -960 {lab=vss}
N 480 -1060 480 -1010 {lab=evalb}
N 480 -1010 480 -960 {lab=evalb}
N 440 -1010 480 -1010 {lab=evalb}
C {pfet.sym} 500 -1060 0 0 {name=Mrelease_slow_p w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {nfet.sym} 500 -960 0 0 {name=Mrelease_slow_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 520 -1120 2 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 560 -1060 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 520 -900 2 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 560 -960 2 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 440 -1010 0 0 {name=l154 lab=evalb}
C {devices/lab_wire.sym} 600 -1010 0 0 {name=l155 lab=release_slow}
T {Offset trim} 860 40 0 0 0.25 0.25 {}
T {Two banks of gate capacitors, one on each integration node,
under a sign-magnitude code (trim7 = 1 raises the trip)} 860 75 0 0 0.2 0.2 {}
C {sar_comp_trim.sym} 1000 300 0 0 {name=xtrim}
C {devices/lab_pin.sym} 900 230 0 0 {name=l200 lab=trim7}
C {devices/lab_pin.sym} 900 250 0 0 {name=l201 lab=trim6}
C {devices/lab_pin.sym} 900 270 0 0 {name=l202 lab=trim5}
C {devices/lab_pin.sym} 900 290 0 0 {name=l203 lab=trim4}
C {devices/lab_pin.sym} 900 310 0 0 {name=l204 lab=trim3}
C {devices/lab_pin.sym} 900 330 0 0 {name=l205 lab=trim2}
C {devices/lab_pin.sym} 900 350 0 0 {name=l206 lab=trim1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l207 lab=trim0}
C {devices/lab_pin.sym} 1100 250 2 0 {name=l208 lab=di_p}
C {devices/lab_pin.sym} 1100 270 2 0 {name=l209 lab=di_n}
C {devices/lab_pin.sym} 1000 190 3 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1000 410 1 0 {name=l211 lab=vss}
C {devices/ipin.sym} 760 230 0 0 {name=p10 lab=trim7}
C {devices/ipin.sym} 760 250 0 0 {name=p11 lab=trim6}
C {devices/ipin.sym} 760 270 0 0 {name=p12 lab=trim5}
C {devices/ipin.sym} 760 290 0 0 {name=p13 lab=trim4}
C {devices/ipin.sym} 760 310 0 0 {name=p14 lab=trim3}
C {devices/ipin.sym} 760 330 0 0 {name=p15 lab=trim2}
C {devices/ipin.sym} 760 350 0 0 {name=p16 lab=trim1}
C {devices/ipin.sym} 760 370 0 0 {name=p17 lab=trim0}
N 760 230 900 230 {lab=trim7}
N 760 250 900 250 {lab=trim6}
N 760 270 900 270 {lab=trim5}
N 760 290 900 290 {lab=trim4}
N 760 310 900 310 {lab=trim3}
N 760 330 900 330 {lab=trim2}
N 760 350 900 350 {lab=trim1}
N 760 370 900 370 {lab=trim0}
