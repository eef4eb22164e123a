v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_bp_logic.sch ------------------------------------------------
Bottom-plate pre-driver, one per DAC group
----------------------------------------------------------------} -200 -1120 0 0 0.3 0.3 {}

T {Every width and junction scales with the parameter scale (symbol template scale=1),
the number of sar_bp_switch units on the group's plate. Their gates are the load of
one output stage scale times as wide, plus the wiring along the driver row.} -200 -960 0 0 0.2 0.2 {}
T {pre-driver, up} -200 -880 0 0 0.25 0.25 {}
T {drives only the vrefp gates} 60 -715 0 0 0.2 0.2 {}
T {pulls upb low fast enough} 60 -575 0 0 0.2 0.2 {}
T {pre-driver, dn} -200 -360 0 0 0.25 0.25 {}
T {first stage, light load} 60 -195 0 0 0.2 0.2 {}
T {first stage, light load} 60 -55 0 0 0.2 0.2 {}
T {restores polarity for
the vrefn gates} 360 -195 0 0 0.2 0.2 {}
T {drives only the vrefn
gates} 360 -55 0 0 0.2 0.2 {}
T {vcm enable, en = not (up or dn)} -200 110 0 0 0.25 0.25 {}
T {stacked pull-up, twice
the inverter width} 60 285 0 0 0.2 0.2 {}
T {as MNRP1} 100 400 0 0 0.2 0.2 {}
T {turns the vcm gates
off on dn} -100 505 0 1 0.2 0.2 {}
T {turns the vcm gates
off on up} 220 505 0 0 0.2 0.2 {}
T {complement for the
vcm PMOS gates} 540 325 0 0 0.2 0.2 {}
T {complement for the
vcm PMOS gates} 540 465 0 0 0.2 0.2 {}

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
N 400 480 400 560 {lab=en}
N 400 560 820 560 {lab=en}
N 480 410 820 410 {lab=enb}
N -200 240 0 240 {lab=vdd}
N 0 240 40 240 {lab=vdd}
N 40 240 480 240 {lab=vdd}
N 480 240 520 240 {lab=vdd}
N -200 640 0 640 {lab=vss}
N 0 640 40 640 {lab=vss}
N 40 640 160 640 {lab=vss}
N 160 640 200 640 {lab=vss}
N 200 640 480 640 {lab=vss}
N 480 640 520 640 {lab=vss}

C {devices/ipin.sym} -200 -630 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 -110 0 0 {name=p2 lab=dn}
C {devices/opin.sym} 820 -630 0 0 {name=p3 lab=upb}
C {devices/opin.sym} 820 -110 0 0 {name=p4 lab=dnd}
C {devices/opin.sym} 820 560 0 0 {name=p5 lab=en}
C {devices/opin.sym} 820 410 0 0 {name=p6 lab=enb}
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

C {devices/lab_wire.sym} 110 -110 0 0 {name=l2 lab=dnb}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -200 80 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -40 300 0 0 {name=l6 lab=up}
C {devices/lab_wire.sym} 0 355 0 1 {name=l7 lab=nor_mid}
C {devices/lab_pin.sym} 40 410 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -120 470 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 120 530 0 0 {name=l10 lab=up}
C {devices/lab_wire.sym} 280 470 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} -200 240 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -200 640 0 0 {name=l14 lab=vss}
