v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sar_bootstrap.sch -----------------------------------------------
Bootstrapped NMOS sampling switch with top-plate park
----------------------------------------------------------------} -1200 -1100 0 0 0.3 0.3 {}

T {sample inverter} -1200 -420 0 0 0.25 0.25 {}
T {drives MBOT and
MOFF gates} -980 -325 0 0 0.2 0.2 {}
T {turns MBOT and MOFF
off at the track edge} -980 -185 0 0 0.2 0.2 {}
T {boost capacitor and its switches} -880 -900 0 0 0.25 0.25 {}
T {recharges CB in hold;
well on ctop so no junction
opens when ctop rises
above vdd} -580 -785 0 0 0.2 0.2 {}
T {0.6 pF, 27 times the
22 fF on gate and ctop,
so the boost loses 3.5%
(48 mV at ff, 1.32 V)} -590 -435 0 0 0.2 0.2 {}
T {holds the CB bottom at vss
while CB charges} -580 -255 0 0 0.2 0.2 {}
T {gate switch} -360 -760 0 0 0.25 0.25 {}
T {turns MTOP off in hold;
sized to overcome MGP
at the track end} -170 -610 0 0 0.2 0.2 {}
T {starts MTOP at the
track edge, minimum size} -300 -405 0 0 0.2 0.2 {}
T {holds pgate at cbot in track,
so MTOP sees vdd and no more} -60 -415 0 0 0.2 0.2 {}
T {puts CB across gate and vin;
well on ctop, the highest node} 140 -600 0 0 0.2 0.2 {}
T {lifts the CB bottom to vin
in track; carries only
parasitic charge} 100 -300 0 0 0.2 0.2 {}
T {sampling switch} 600 -500 0 0 0.25 0.25 {}
T {Ron 270 to 350 ohm at ss;
gate load kept small
for the boost} 780 -375 0 0 0.2 0.2 {}
T {gate discharge} 500 -330 0 0 0.25 0.25 {}
T {cascode at vdd keeps MOFF
below vdd while gate
is boosted} 500 -270 0 0 0.2 0.2 {}
T {opens the switch within
a fraction of a ns} 500 -165 0 0 0.2 0.2 {}
T {top-plate park} 980 -250 0 0 0.25 0.25 {}
T {small, 9 kohm at ss; L 0.5 um
for its lower threshold near vcm} 900 -90 0 0 0.2 0.2 {}

N -1040 -820 -1040 -330 {lab=vdd}
N -1040 -300 -1000 -300 {lab=vdd}
N -1000 -820 -1000 -300 {lab=vdd}
N -1040 -130 -1040 -60 {lab=vss}
N -1040 -160 -1000 -160 {lab=vss}
N -1000 -160 -1000 -60 {lab=vss}
N -1120 -300 -1080 -300 {lab=sample}
N -1120 -300 -1120 -230 {lab=sample}
N -1120 -230 -1120 -160 {lab=sample}
N -1120 -160 -1080 -160 {lab=sample}
N -1200 -230 -1120 -230 {lab=sample}
N -1040 -270 -1040 -230 {lab=sampleb}
N -1040 -230 -1040 -190 {lab=sampleb}
N -1040 -230 -680 -230 {lab=sampleb}
N -640 -820 -640 -780 {lab=vdd}
N -640 -750 -600 -750 {lab=ctop}
N -600 -750 -600 -680 {lab=ctop}
N -640 -720 -640 -680 {lab=ctop}
N -640 -680 -640 -510 {lab=ctop}
N -640 -680 -600 -680 {lab=ctop}
N -600 -680 80 -680 {lab=ctop}
N 80 -680 120 -680 {lab=ctop}
N -640 -450 -640 -320 {lab=cbot}
N -640 -320 -640 -260 {lab=cbot}
N -640 -200 -640 -60 {lab=vss}
N -640 -230 -600 -230 {lab=vss}
N -600 -230 -600 -60 {lab=vss}
N -640 -320 -320 -320 {lab=cbot}
N -320 -320 -80 -320 {lab=cbot}
N -80 -320 280 -320 {lab=cbot}
N -320 -640 -320 -590 {lab=vdd}
N -320 -640 -280 -640 {lab=vdd}
N -280 -640 -240 -640 {lab=vdd}
N -320 -560 -280 -560 {lab=vdd}
N -280 -640 -280 -560 {lab=vdd}
N -320 -440 -280 -440 {lab=vss}
N -400 -560 -360 -560 {lab=sample}
N -400 -560 -400 -500 {lab=sample}
N -400 -500 -400 -440 {lab=sample}
N -400 -440 -360 -440 {lab=sample}
N -440 -500 -400 -500 {lab=sample}
N -320 -530 -320 -500 {lab=pgate}
N -320 -500 -320 -470 {lab=pgate}
N -320 -500 -80 -500 {lab=pgate}
N -80 -500 40 -500 {lab=pgate}
N -320 -410 -320 -320 {lab=cbot}
N -120 -440 -80 -440 {lab=vss}
N -80 -500 -80 -470 {lab=pgate}
N -80 -410 -80 -320 {lab=cbot}
N 80 -680 80 -530 {lab=ctop}
N 80 -500 120 -500 {lab=ctop}
N 120 -680 120 -500 {lab=ctop}
N 80 -470 80 -440 {lab=gate}
N -40 -440 80 -440 {lab=gate}
N 80 -440 440 -440 {lab=gate}
N 440 -440 440 -350 {lab=gate}
N 440 -350 440 -290 {lab=gate}
N 240 -350 280 -350 {lab=vss}
N 320 -350 440 -350 {lab=gate}
N 440 -350 640 -350 {lab=gate}
N 680 -350 720 -350 {lab=vss}
N 680 -420 680 -380 {lab=vin}
N 680 -420 1040 -420 {lab=vin}
N 680 -320 680 -280 {lab=top}
N 680 -280 920 -280 {lab=top}
N 920 -280 1040 -280 {lab=top}
N 440 -230 440 -180 {lab=nprot}
N 440 -260 480 -260 {lab=vss}
N 480 -260 480 -150 {lab=vss}
N 480 -150 480 -60 {lab=vss}
N 440 -150 480 -150 {lab=vss}
N 440 -120 440 -60 {lab=vss}
N 920 -280 920 -210 {lab=top}
N 960 -180 1040 -180 {lab=park}
N 920 -150 920 -110 {lab=vcm}
N 920 -110 1040 -110 {lab=vcm}
N 880 -180 920 -180 {lab=vss}
N 880 -180 880 -60 {lab=vss}
N -1200 -820 -1040 -820 {lab=vdd}
N -1040 -820 -1000 -820 {lab=vdd}
N -1000 -820 -640 -820 {lab=vdd}
N -1200 -60 -1040 -60 {lab=vss}
N -1040 -60 -1000 -60 {lab=vss}
N -1000 -60 -640 -60 {lab=vss}
N -640 -60 -600 -60 {lab=vss}
N -600 -60 440 -60 {lab=vss}
N 440 -60 480 -60 {lab=vss}
N 480 -60 880 -60 {lab=vss}

C {devices/iopin.sym} 1040 -420 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 1040 -280 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -1200 -230 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} 1040 -180 0 1 {name=p4 lab=park}
C {devices/iopin.sym} 1040 -110 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -1200 -820 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -1200 -60 0 1 {name=p7 lab=vss}

C {nfet.sym} 660 -350 0 0 {name=MSW w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/cap_cmim.sym} -640 -480 0 0 {name=CB model=cap_cmim w=20u l=20u m=1}
C {pfet.sym} -660 -750 0 0 {name=MCHG w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} -660 -230 0 0 {name=MBOT w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} 300 -350 0 1 {name=MIN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 60 -500 0 0 {name=MTOP w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {nfet.sym} -340 -440 0 0 {name=MKICK w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} -60 -440 0 1 {name=MGP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {pfet.sym} -340 -560 0 0 {name=MPGU w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 420 -260 0 0 {name=MPROT w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 420 -150 0 0 {name=MOFF w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} -1060 -300 0 0 {name=MINVP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} -1060 -160 0 0 {name=MINVN w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {nfet.sym} 940 -180 0 1 {name=MPARK w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}

C {devices/lab_wire.sym} -880 -230 0 0 {name=l1 lab=sampleb}
C {devices/lab_pin.sym} -680 -750 0 0 {name=l2 lab=gate}
C {devices/lab_wire.sym} -480 -680 0 0 {name=l3 lab=ctop}
C {devices/lab_wire.sym} -480 -320 0 0 {name=l4 lab=cbot}
C {devices/lab_pin.sym} -240 -640 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -280 -440 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -440 -500 0 0 {name=l7 lab=sample}
C {devices/lab_wire.sym} -160 -500 0 0 {name=l8 lab=pgate}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l9 lab=vss}
C {devices/lab_wire.sym} 240 -440 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 720 -350 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l15 lab=sampleb}
C {devices/lab_wire.sym} 440 -205 0 1 {name=l16 lab=nprot}
