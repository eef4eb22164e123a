v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_bp_switch.sch -----------------------------------------------
Unit bottom-plate switch to vrefp, vrefn or vcm
----------------------------------------------------------------} 560 -1120 0 0 0.3 0.3 {}

T {Unit size. A group of scale S takes S of these on its plate, each its own
instance, all driven by one sar_bp_logic of that scale.} 560 -960 0 0 0.2 0.2 {}
T {output stage} 740 -880 0 0 0.25 0.25 {}
T {1.2 kohm at ss; 2.5 times
the width that Ron alone needs, so
the comparator's kickback sees the
same impedance on a plate held at
vrefp as on one held at vrefn} 920 -680 0 0 0.2 0.2 {}
T {2.5 kohm at ss,
Vgs 0.88 V} 920 -125 0 0 0.2 0.2 {}
T {vcm gate} 700 110 0 0 0.25 0.25 {}
T {The vcm gate has almost no overdrive at ss, 1.08 V, -20 C.
L = 0.5 um (NMOS) and 0.3 um (PMOS) give the lowest on
resistance per width there, because the threshold falls
with length; 0.13 um would be 15 times worse.} 700 145 0 0 0.2 0.2 {}
T {50 kohm at ss,
lowest at L 0.3 um} 920 395 0 0 0.2 0.2 {}
T {17 kohm at ss,
lowest at L 0.5 um} 920 515 0 0 0.2 0.2 {}

N 740 -800 900 -800 {lab=vdd}
N 860 -700 860 -660 {lab=vrefp}
N 740 -700 860 -700 {lab=vrefp}
N 860 -630 900 -630 {lab=vdd}
N 900 -800 900 -630 {lab=vdd}
N 620 -630 820 -630 {lab=upb}
N 620 -110 820 -110 {lab=dnd}
N 860 -80 860 -40 {lab=vrefn}
N 740 -40 860 -40 {lab=vrefn}
N 860 -110 900 -110 {lab=vss}
N 900 -110 900 80 {lab=vss}
N 740 80 900 80 {lab=vss}
N 860 -600 860 -360 {lab=bp}
N 860 -360 860 -140 {lab=bp}
N 860 -360 1160 -360 {lab=bp}
N 1160 -360 1280 -360 {lab=bp}
N 1160 -360 1160 470 {lab=bp}
N 860 470 1160 470 {lab=bp}
N 740 240 900 240 {lab=vdd}
N 860 340 860 380 {lab=vcm}
N 740 340 860 340 {lab=vcm}
N 620 410 820 410 {lab=enb}
N 860 410 900 410 {lab=vdd}
N 900 240 900 410 {lab=vdd}
N 860 440 860 470 {lab=bp}
N 860 470 860 500 {lab=bp}
N 620 530 820 530 {lab=en}
N 860 530 900 530 {lab=vss}
N 900 530 900 640 {lab=vss}
N 740 640 900 640 {lab=vss}
N 860 560 860 590 {lab=vcm}
N 740 590 860 590 {lab=vcm}

C {devices/iopin.sym} 1280 -360 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 620 -630 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 620 -110 0 0 {name=p3 lab=dnd}
C {devices/ipin.sym} 620 530 0 0 {name=p4 lab=en}
C {devices/ipin.sym} 620 410 0 0 {name=p5 lab=enb}
C {devices/iopin.sym} 740 -700 0 1 {name=p6 lab=vrefp}
C {devices/iopin.sym} 740 -40 0 1 {name=p7 lab=vrefn}
C {devices/iopin.sym} 740 340 0 1 {name=p8 lab=vcm}
C {devices/iopin.sym} 740 -800 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 740 80 0 1 {name=p10 lab=vss}

C {pfet.sym} 840 -630 0 0 {name=MREFP w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {nfet.sym} 840 -110 0 0 {name=MREFN w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 840 530 0 0 {name=MCMN w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 840 410 0 0 {name=MCMP w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}

C {devices/lab_pin.sym} 740 240 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 740 640 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 740 590 0 0 {name=l3 lab=vcm}
