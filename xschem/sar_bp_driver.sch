v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_bp_driver.sch -----------------------------------------------
Bottom-plate driver to vrefp, vrefn or vcm
----------------------------------------------------------------} -200 -1120 0 0 0.3 0.3 {}

T {Every width and junction scales with the parameter scale (symbol template scale=1).} -200 -960 0 0 0.2 0.2 {}
T {pre-driver, up} -200 -880 0 0 0.25 0.25 {}
T {drives only the vrefp device gate} 60 -715 0 0 0.2 0.2 {}
T {pulls upb low fast enough} 60 -575 0 0 0.2 0.2 {}
T {output stage} 740 -880 0 0 0.25 0.25 {}
T {1.2 kohm / scale at ss; 2.5 times
the width that Ron alone needs, so
the comparator's kickback sees the
same impedance on a plate held at
vrefp as on one held at vrefn} 920 -680 0 0 0.2 0.2 {}
T {2.5 kohm / scale at ss,
Vgs 0.88 V} 920 -125 0 0 0.2 0.2 {}
T {pre-driver, dn} -200 -360 0 0 0.25 0.25 {}
T {first stage, light load} 60 -195 0 0 0.2 0.2 {}
T {first stage, light load} 60 -55 0 0 0.2 0.2 {}
T {restores polarity for
the vrefn gate} 360 -195 0 0 0.2 0.2 {}
T {drives only the vrefn
device gate} 360 -55 0 0 0.2 0.2 {}
T {vcm enable, en = not (up or dn)} -200 110 0 0 0.25 0.25 {}
T {stacked pull-up, twice
the inverter width} 60 285 0 0 0.2 0.2 {}
T {as MNRP1} 100 400 0 0 0.2 0.2 {}
T {turns the vcm gate
off on dn} -100 505 0 1 0.2 0.2 {}
T {turns the vcm gate
off on up} 220 505 0 0 0.2 0.2 {}
T {complement for the
vcm PMOS gate} 540 325 0 0 0.2 0.2 {}
T {complement for the
vcm PMOS gate} 540 465 0 0 0.2 0.2 {}
T {vcm gate} 700 110 0 0 0.25 0.25 {}
T {The vcm gate has almost no overdrive at ss, 1.08 V, -20 C.
L = 0.5 um (NMOS) and 0.3 um (PMOS) give the lowest on
resistance per width there, because the threshold falls
with length; 0.13 um would be 15 times worse.} 700 145 0 0 0.2 0.2 {}
T {50 kohm / scale at ss,
lowest at L 0.3 um} 920 395 0 0 0.2 0.2 {}
T {17 kohm / scale at ss,
lowest at L 0.5 um} 920 515 0 0 0.2 0.2 {}

N 0 -800 0 -730 {lab=vdd}
N 0 -700 40 -700 {lab=vdd}
N 40 -800 40 -700 {lab=vdd}
N 0 -530 0 -440 {lab=vss}
N 0 -560 40 -560 {lab=vss}
N 40 -560 40 -440 {lab=vss}
N -80 -700 -40 -700 {lab=up}
N -80 -700 -80 -630 {lab=up}
N -80 -630 -80 -560 {lab=up}
N -80 -560 -40 -560 {lab=up}
N 0 -670 0 -630 {lab=upb}
N 0 -630 0 -590 {lab=upb}
N -200 -630 -80 -630 {lab=up}
N 0 -630 820 -630 {lab=upb}
N -200 -800 0 -800 {lab=vdd}
N 0 -800 40 -800 {lab=vdd}
N 40 -800 900 -800 {lab=vdd}
N -200 -440 0 -440 {lab=vss}
N 0 -440 40 -440 {lab=vss}
N 0 -280 0 -210 {lab=vdd}
N 0 -180 40 -180 {lab=vdd}
N 40 -280 40 -180 {lab=vdd}
N 0 -10 0 80 {lab=vss}
N 0 -40 40 -40 {lab=vss}
N 40 -40 40 80 {lab=vss}
N -80 -180 -40 -180 {lab=dn}
N -80 -180 -80 -110 {lab=dn}
N -80 -110 -80 -40 {lab=dn}
N -80 -40 -40 -40 {lab=dn}
N 0 -150 0 -110 {lab=dnb}
N 0 -110 0 -70 {lab=dnb}
N 300 -280 300 -210 {lab=vdd}
N 300 -180 340 -180 {lab=vdd}
N 340 -280 340 -180 {lab=vdd}
N 300 -10 300 80 {lab=vss}
N 300 -40 340 -40 {lab=vss}
N 340 -40 340 80 {lab=vss}
N 220 -180 260 -180 {lab=dnb}
N 220 -180 220 -110 {lab=dnb}
N 220 -110 220 -40 {lab=dnb}
N 220 -40 260 -40 {lab=dnb}
N 300 -150 300 -110 {lab=dnd}
N 300 -110 300 -70 {lab=dnd}
N -200 -110 -80 -110 {lab=dn}
N 0 -110 220 -110 {lab=dnb}
N 300 -110 820 -110 {lab=dnd}
N -200 -280 0 -280 {lab=vdd}
N 0 -280 40 -280 {lab=vdd}
N 40 -280 300 -280 {lab=vdd}
N 300 -280 340 -280 {lab=vdd}
N -200 80 0 80 {lab=vss}
N 0 80 40 80 {lab=vss}
N 40 80 300 80 {lab=vss}
N 300 80 340 80 {lab=vss}
N 340 80 900 80 {lab=vss}
N 860 -700 860 -660 {lab=vrefp}
N 740 -700 860 -700 {lab=vrefp}
N 860 -630 900 -630 {lab=vdd}
N 900 -800 900 -630 {lab=vdd}
N 860 -80 860 -40 {lab=vrefn}
N 740 -40 860 -40 {lab=vrefn}
N 860 -110 900 -110 {lab=vss}
N 900 -110 900 80 {lab=vss}
N 860 -600 860 -360 {lab=bp}
N 860 -360 860 -140 {lab=bp}
N 860 -360 1160 -360 {lab=bp}
N 1160 -360 1280 -360 {lab=bp}
N 1160 -360 1160 470 {lab=bp}
N 860 470 1160 470 {lab=bp}
N 0 240 0 270 {lab=vdd}
N 0 300 40 300 {lab=vdd}
N 40 240 40 300 {lab=vdd}
N 0 330 0 380 {lab=nor_mid}
N 0 410 40 410 {lab=vdd}
N -80 410 -40 410 {lab=dn}
N -80 410 -80 470 {lab=dn}
N -80 470 -80 530 {lab=dn}
N -80 530 -40 530 {lab=dn}
N -120 470 -80 470 {lab=dn}
N 0 440 0 470 {lab=en}
N 0 470 0 500 {lab=en}
N 0 470 160 470 {lab=en}
N 160 470 160 500 {lab=en}
N 0 560 0 640 {lab=vss}
N 0 530 40 530 {lab=vss}
N 40 530 40 640 {lab=vss}
N 160 560 160 640 {lab=vss}
N 160 530 200 530 {lab=vss}
N 200 530 200 640 {lab=vss}
N 480 240 480 310 {lab=vdd}
N 480 340 520 340 {lab=vdd}
N 520 240 520 340 {lab=vdd}
N 480 510 480 640 {lab=vss}
N 480 480 520 480 {lab=vss}
N 520 480 520 640 {lab=vss}
N 400 340 440 340 {lab=en}
N 400 340 400 470 {lab=en}
N 400 470 400 480 {lab=en}
N 400 480 440 480 {lab=en}
N 480 370 480 410 {lab=enb}
N 480 410 480 450 {lab=enb}
N 160 470 400 470 {lab=en}
N 480 410 820 410 {lab=enb}
N -200 240 0 240 {lab=vdd}
N 0 240 40 240 {lab=vdd}
N 40 240 480 240 {lab=vdd}
N 480 240 520 240 {lab=vdd}
N 520 240 900 240 {lab=vdd}
N -200 640 0 640 {lab=vss}
N 0 640 40 640 {lab=vss}
N 40 640 160 640 {lab=vss}
N 160 640 200 640 {lab=vss}
N 200 640 480 640 {lab=vss}
N 480 640 520 640 {lab=vss}
N 520 640 900 640 {lab=vss}
N 860 340 860 380 {lab=vcm}
N 740 340 860 340 {lab=vcm}
N 860 410 900 410 {lab=vdd}
N 900 240 900 410 {lab=vdd}
N 860 440 860 470 {lab=bp}
N 860 470 860 500 {lab=bp}
N 860 530 900 530 {lab=vss}
N 900 530 900 640 {lab=vss}
N 860 560 860 590 {lab=vcm}
N 740 590 860 590 {lab=vcm}

C {devices/ipin.sym} -200 -630 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 -110 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} 1280 -360 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} 740 -700 0 1 {name=p4 lab=vrefp}
C {devices/iopin.sym} 740 -40 0 1 {name=p5 lab=vrefn}
C {devices/iopin.sym} 740 340 0 1 {name=p6 lab=vcm}
C {devices/iopin.sym} -200 -800 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -440 0 1 {name=p8 lab=vss}

C {pfet.sym} -20 -700 0 0 {name=MUPP w="'0.5u*scale'" l=0.13u ng=1 as="'0.5u*scale*0.34u'" ad="'0.5u*scale*0.34u'" ps="'2*(0.5u*scale+0.34u)'" pd="'2*(0.5u*scale+0.34u)'"}
C {nfet.sym} -20 -560 0 0 {name=MUPN w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {pfet.sym} -20 -180 0 0 {name=MDNP w="'0.5u*scale'" l=0.13u ng=1 as="'0.5u*scale*0.34u'" ad="'0.5u*scale*0.34u'" ps="'2*(0.5u*scale+0.34u)'" pd="'2*(0.5u*scale+0.34u)'"}
C {nfet.sym} -20 -40 0 0 {name=MDNN w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {pfet.sym} 280 -180 0 0 {name=MDBP w="'0.5u*scale'" l=0.13u ng=1 as="'0.5u*scale*0.34u'" ad="'0.5u*scale*0.34u'" ps="'2*(0.5u*scale+0.34u)'" pd="'2*(0.5u*scale+0.34u)'"}
C {nfet.sym} 280 -40 0 0 {name=MDBN w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {pfet.sym} -20 300 0 0 {name=MNRP1 w="'1u*scale'" l=0.13u ng=1 as="'1u*scale*0.34u'" ad="'1u*scale*0.34u'" ps="'2*(1u*scale+0.34u)'" pd="'2*(1u*scale+0.34u)'"}
C {pfet.sym} -20 410 0 0 {name=MNRP2 w="'1u*scale'" l=0.13u ng=1 as="'1u*scale*0.34u'" ad="'1u*scale*0.34u'" ps="'2*(1u*scale+0.34u)'" pd="'2*(1u*scale+0.34u)'"}
C {nfet.sym} 140 530 0 0 {name=MNRN1 w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {nfet.sym} -20 530 0 0 {name=MNRN2 w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {pfet.sym} 460 340 0 0 {name=MENP w="'0.5u*scale'" l=0.13u ng=1 as="'0.5u*scale*0.34u'" ad="'0.5u*scale*0.34u'" ps="'2*(0.5u*scale+0.34u)'" pd="'2*(0.5u*scale+0.34u)'"}
C {nfet.sym} 460 480 0 0 {name=MENN w="'0.3u*scale'" l=0.13u ng=1 as="'0.3u*scale*0.34u'" ad="'0.3u*scale*0.34u'" ps="'2*(0.3u*scale+0.34u)'" pd="'2*(0.3u*scale+0.34u)'"}
C {pfet.sym} 840 -630 0 0 {name=MREFP w="'2.5u*scale'" l=0.13u ng=1 as="'2.5u*scale*0.34u'" ad="'2.5u*scale*0.34u'" ps="'2*(2.5u*scale+0.34u)'" pd="'2*(2.5u*scale+0.34u)'"}
C {nfet.sym} 840 -110 0 0 {name=MREFN w="'0.5u*scale'" l=0.13u ng=1 as="'0.5u*scale*0.34u'" ad="'0.5u*scale*0.34u'" ps="'2*(0.5u*scale+0.34u)'" pd="'2*(0.5u*scale+0.34u)'"}
C {nfet.sym} 840 530 0 0 {name=MCMN w="'1u*scale'" l=0.5u ng=1 as="'1u*scale*0.34u'" ad="'1u*scale*0.34u'" ps="'2*(1u*scale+0.34u)'" pd="'2*(1u*scale+0.34u)'"}
C {pfet.sym} 840 410 0 0 {name=MCMP w="'1u*scale'" l=0.3u ng=1 as="'1u*scale*0.34u'" ad="'1u*scale*0.34u'" ps="'2*(1u*scale+0.34u)'" pd="'2*(1u*scale+0.34u)'"}

C {devices/lab_wire.sym} 620 -630 0 0 {name=l1 lab=upb}
C {devices/lab_wire.sym} 110 -110 0 0 {name=l2 lab=dnb}
C {devices/lab_wire.sym} 620 -110 0 0 {name=l3 lab=dnd}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -200 80 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -40 300 0 0 {name=l6 lab=up}
C {devices/lab_wire.sym} 0 355 0 1 {name=l7 lab=nor_mid}
C {devices/lab_pin.sym} 40 410 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -120 470 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 120 530 0 0 {name=l10 lab=up}
C {devices/lab_wire.sym} 280 470 0 0 {name=l11 lab=en}
C {devices/lab_wire.sym} 620 410 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} -200 240 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -200 640 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 530 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 740 590 0 0 {name=l16 lab=vcm}
