v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_comp_latch.sch ----------------------------------------------
Comparator clock gate and decision latch
----------------------------------------------------------------} -160 -720 0 0 0.3 0.3 {}

T {Clock gate} -160 -600 0 0 0.25 0.25 {}
T {comp_en only changes while clk is high, so the gate cannot glitch.} -160 -565 0 0 0.2 0.2 {}
T {minimum} 70 -430 0 0 0.2 0.2 {}
T {minimum} 50 -245 0 0 0.2 0.2 {}
T {minimum NOR} 400 -455 0 0 0.2 0.2 {}
T {as Mgate_pa} 430 -345 0 0 0.2 0.2 {}
T {minimum NOR} 230 -200 0 1 0.2 0.2 {}
T {as Mgate_nb} 560 -195 0 0 0.2 0.2 {}
T {minimum} 790 -430 0 0 0.2 0.2 {}
T {minimum} 770 -245 0 0 0.2 0.2 {}
T {drives the precharge and
low-noise tail gates} 1070 -430 0 0 0.2 0.2 {}
T {as Meval_drv_p,
half the width} 1050 -200 0 0 0.2 0.2 {}
T {drives the latch tail and
the fast-tail gate} 1410 -430 0 0 0.2 0.2 {}
T {as Mevalb_drv_p,
half the width} 1390 -245 0 0 0.2 0.2 {}

T {Decision latch} 160 -80 0 0 0.25 0.25 {}
T {Both comparator outputs are low in reset, so the NOR pair holds the decision.} 160 -45 0 0 0.2 0.2 {}
T {minimum NOR} 400 45 0 0 0.2 0.2 {}
T {as Mlatch_q_pa} 430 155 0 0 0.2 0.2 {}
T {minimum NOR} 230 300 0 1 0.2 0.2 {}
T {as Mlatch_q_nb} 560 305 0 0 0.2 0.2 {}
T {as Mlatch_q_pa} 960 45 0 0 0.2 0.2 {}
T {as Mlatch_q_pa} 990 155 0 0 0.2 0.2 {}
T {as Mlatch_q_nb} 790 300 0 1 0.2 0.2 {}
T {as Mlatch_q_nb} 1120 305 0 0 0.2 0.2 {}
T {one flip-flop input} 1350 85 0 0 0.2 0.2 {}
T {as Mout_drv_p,
half the width} 1330 255 0 0 0.2 0.2 {}

N -160 -500 20 -500 {lab=vdd}
N 20 -500 60 -500 {lab=vdd}
N 60 -500 340 -500 {lab=vdd}
N 340 -500 380 -500 {lab=vdd}
N 380 -500 740 -500 {lab=vdd}
N 740 -500 780 -500 {lab=vdd}
N 780 -500 1020 -500 {lab=vdd}
N 1020 -500 1060 -500 {lab=vdd}
N 1060 -500 1360 -500 {lab=vdd}
N 1360 -500 1400 -500 {lab=vdd}
N -160 -140 20 -140 {lab=vss}
N 20 -140 40 -140 {lab=vss}
N 40 -140 340 -140 {lab=vss}
N 340 -140 380 -140 {lab=vss}
N 380 -140 500 -140 {lab=vss}
N 500 -140 540 -140 {lab=vss}
N 540 -140 740 -140 {lab=vss}
N 740 -140 760 -140 {lab=vss}
N 760 -140 1020 -140 {lab=vss}
N 1020 -140 1040 -140 {lab=vss}
N 1040 -140 1360 -140 {lab=vss}
N 1360 -140 1380 -140 {lab=vss}
N 20 -500 20 -430 {lab=vdd}
N 20 -400 60 -400 {lab=vdd}
N 60 -500 60 -400 {lab=vdd}
N 20 -230 20 -140 {lab=vss}
N 20 -260 40 -260 {lab=vss}
N 40 -260 40 -140 {lab=vss}
N -80 -400 -20 -400 {lab=comp_en}
N -80 -400 -80 -330 {lab=comp_en}
N -80 -330 -80 -260 {lab=comp_en}
N -80 -260 -20 -260 {lab=comp_en}
N -160 -330 -80 -330 {lab=comp_en}
N 20 -370 20 -330 {lab=comp_en_b}
N 20 -330 20 -290 {lab=comp_en_b}
N 20 -330 240 -330 {lab=comp_en_b}
N 200 -440 300 -440 {lab=clk}
N 340 -500 340 -470 {lab=vdd}
N 340 -440 380 -440 {lab=vdd}
N 380 -500 380 -440 {lab=vdd}
N 340 -410 340 -360 {lab=gate_mid}
N 340 -330 380 -330 {lab=vdd}
N 340 -300 340 -270 {lab=eval_pre}
N 340 -270 340 -240 {lab=eval_pre}
N 340 -270 500 -270 {lab=eval_pre}
N 500 -270 500 -240 {lab=eval_pre}
N 500 -270 640 -270 {lab=eval_pre}
N 240 -330 300 -330 {lab=comp_en_b}
N 240 -330 240 -210 {lab=comp_en_b}
N 240 -210 300 -210 {lab=comp_en_b}
N 340 -180 340 -140 {lab=vss}
N 340 -210 380 -210 {lab=vss}
N 380 -210 380 -140 {lab=vss}
N 500 -180 500 -140 {lab=vss}
N 500 -210 540 -210 {lab=vss}
N 540 -210 540 -140 {lab=vss}
N 640 -400 700 -400 {lab=eval_pre}
N 640 -400 640 -270 {lab=eval_pre}
N 640 -270 640 -260 {lab=eval_pre}
N 640 -260 700 -260 {lab=eval_pre}
N 740 -500 740 -430 {lab=vdd}
N 740 -400 780 -400 {lab=vdd}
N 780 -500 780 -400 {lab=vdd}
N 740 -230 740 -140 {lab=vss}
N 740 -260 760 -260 {lab=vss}
N 760 -260 760 -140 {lab=vss}
N 740 -370 740 -330 {lab=evalb_pre}
N 740 -330 740 -290 {lab=evalb_pre}
N 740 -330 920 -330 {lab=evalb_pre}
N 920 -400 980 -400 {lab=evalb_pre}
N 920 -400 920 -330 {lab=evalb_pre}
N 920 -330 920 -260 {lab=evalb_pre}
N 920 -260 980 -260 {lab=evalb_pre}
N 1020 -500 1020 -430 {lab=vdd}
N 1020 -400 1060 -400 {lab=vdd}
N 1060 -500 1060 -400 {lab=vdd}
N 1020 -230 1020 -140 {lab=vss}
N 1020 -260 1040 -260 {lab=vss}
N 1040 -260 1040 -140 {lab=vss}
N 1020 -370 1020 -330 {lab=eval}
N 1020 -330 1020 -290 {lab=eval}
N 1020 -330 1180 -330 {lab=eval}
N 1180 -330 1260 -330 {lab=eval}
N 1180 -330 1180 -240 {lab=eval}
N 1260 -400 1320 -400 {lab=eval}
N 1260 -400 1260 -330 {lab=eval}
N 1260 -330 1260 -260 {lab=eval}
N 1260 -260 1320 -260 {lab=eval}
N 1360 -500 1360 -430 {lab=vdd}
N 1360 -400 1400 -400 {lab=vdd}
N 1400 -500 1400 -400 {lab=vdd}
N 1360 -230 1360 -140 {lab=vss}
N 1360 -260 1380 -260 {lab=vss}
N 1380 -260 1380 -140 {lab=vss}
N 1360 -370 1360 -330 {lab=evalb}
N 1360 -330 1360 -290 {lab=evalb}
N 1360 -330 1480 -330 {lab=evalb}
N 300 0 340 0 {lab=vdd}
N 340 0 380 0 {lab=vdd}
N 380 0 900 0 {lab=vdd}
N 900 0 940 0 {lab=vdd}
N 940 0 1300 0 {lab=vdd}
N 1300 0 1340 0 {lab=vdd}
N 300 360 340 360 {lab=vss}
N 340 360 380 360 {lab=vss}
N 380 360 500 360 {lab=vss}
N 500 360 540 360 {lab=vss}
N 540 360 900 360 {lab=vss}
N 900 360 940 360 {lab=vss}
N 940 360 1060 360 {lab=vss}
N 1060 360 1100 360 {lab=vss}
N 1100 360 1300 360 {lab=vss}
N 1300 360 1320 360 {lab=vss}
N 200 60 300 60 {lab=outn}
N 340 0 340 30 {lab=vdd}
N 340 60 380 60 {lab=vdd}
N 380 0 380 60 {lab=vdd}
N 340 90 340 140 {lab=latch_q_mid}
N 340 170 380 170 {lab=vdd}
N 340 200 340 230 {lab=decision_q}
N 340 230 340 260 {lab=decision_q}
N 340 230 500 230 {lab=decision_q}
N 500 230 500 260 {lab=decision_q}
N 500 230 800 230 {lab=decision_q}
N 200 170 240 170 {lab=decision_b}
N 240 170 300 170 {lab=decision_b}
N 240 170 240 290 {lab=decision_b}
N 240 290 300 290 {lab=decision_b}
N 340 320 340 360 {lab=vss}
N 340 290 380 290 {lab=vss}
N 380 290 380 360 {lab=vss}
N 500 320 500 360 {lab=vss}
N 500 290 540 290 {lab=vss}
N 540 290 540 360 {lab=vss}
N 760 60 860 60 {lab=outp}
N 900 0 900 30 {lab=vdd}
N 900 60 940 60 {lab=vdd}
N 940 0 940 60 {lab=vdd}
N 900 90 900 140 {lab=latch_qb_mid}
N 900 170 940 170 {lab=vdd}
N 900 200 900 230 {lab=decision_b}
N 900 230 900 260 {lab=decision_b}
N 900 230 1060 230 {lab=decision_b}
N 1060 230 1060 260 {lab=decision_b}
N 1060 230 1200 230 {lab=decision_b}
N 800 170 860 170 {lab=decision_q}
N 800 170 800 230 {lab=decision_q}
N 800 230 800 290 {lab=decision_q}
N 800 290 860 290 {lab=decision_q}
N 900 320 900 360 {lab=vss}
N 900 290 940 290 {lab=vss}
N 940 290 940 360 {lab=vss}
N 1060 320 1060 360 {lab=vss}
N 1060 290 1100 290 {lab=vss}
N 1100 290 1100 360 {lab=vss}
N 1200 100 1260 100 {lab=decision_b}
N 1200 100 1200 230 {lab=decision_b}
N 1200 230 1200 240 {lab=decision_b}
N 1200 240 1260 240 {lab=decision_b}
N 1300 0 1300 70 {lab=vdd}
N 1300 100 1340 100 {lab=vdd}
N 1340 0 1340 100 {lab=vdd}
N 1300 270 1300 360 {lab=vss}
N 1300 240 1320 240 {lab=vss}
N 1320 240 1320 360 {lab=vss}
N 1300 130 1300 170 {lab=decision}
N 1300 170 1300 210 {lab=decision}
N 1300 170 1540 170 {lab=decision}

C {devices/ipin.sym} 200 -440 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -160 -330 0 0 {name=p2 lab=comp_en}
C {devices/ipin.sym} 760 60 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 200 60 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 1180 -240 0 0 {name=p5 lab=eval}
C {devices/opin.sym} 1480 -330 0 0 {name=p6 lab=evalb}
C {devices/opin.sym} 1540 170 0 0 {name=p7 lab=decision}
C {devices/iopin.sym} -160 -500 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -160 -140 0 1 {name=p9 lab=vss}

C {pfet.sym} 0 -400 0 0 {name=Menable_inv_p w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 0 -260 0 0 {name=Menable_inv_n w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 320 -440 0 0 {name=Mgate_pa w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 320 -330 0 0 {name=Mgate_pb w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 480 -210 0 0 {name=Mgate_na w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 320 -210 0 0 {name=Mgate_nb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 720 -400 0 0 {name=Mgate_inv_p w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 720 -260 0 0 {name=Mgate_inv_n w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 1000 -400 0 0 {name=Meval_drv_p w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {nfet.sym} 1000 -260 0 0 {name=Meval_drv_n w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} 1340 -400 0 0 {name=Mevalb_drv_p w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {nfet.sym} 1340 -260 0 0 {name=Mevalb_drv_n w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {pfet.sym} 320 60 0 0 {name=Mlatch_q_pa w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 320 170 0 0 {name=Mlatch_q_pb w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 480 290 0 0 {name=Mlatch_q_na w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 320 290 0 0 {name=Mlatch_q_nb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 880 60 0 0 {name=Mlatch_qb_pa w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 880 170 0 0 {name=Mlatch_qb_pb w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 1040 290 0 0 {name=Mlatch_qb_na w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 880 290 0 0 {name=Mlatch_qb_nb w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} 1280 100 0 0 {name=Mout_drv_p w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 1280 240 0 0 {name=Mout_drv_n w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}

C {devices/lab_wire.sym} 130 -330 0 0 {name=l1 lab=comp_en_b}
C {devices/lab_wire.sym} 340 -385 0 1 {name=l2 lab=gate_mid}
C {devices/lab_pin.sym} 380 -330 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l4 lab=clk}
C {devices/lab_wire.sym} 590 -270 0 0 {name=l5 lab=eval_pre}
C {devices/lab_wire.sym} 850 -330 0 0 {name=l6 lab=evalb_pre}
C {devices/lab_wire.sym} 340 115 0 1 {name=l7 lab=latch_q_mid}
C {devices/lab_pin.sym} 380 170 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 200 170 0 0 {name=l9 lab=decision_b}
C {devices/lab_pin.sym} 460 290 0 0 {name=l10 lab=outn}
C {devices/lab_wire.sym} 650 230 0 0 {name=l11 lab=decision_q}
C {devices/lab_wire.sym} 900 115 0 1 {name=l12 lab=latch_qb_mid}
C {devices/lab_pin.sym} 940 170 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l14 lab=outp}
C {devices/lab_wire.sym} 1150 230 0 0 {name=l15 lab=decision_b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 300 360 0 0 {name=l17 lab=vss}
