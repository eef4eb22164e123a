v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 77.5 -2.5 82.5 2.5 {name=bp dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=upb dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dnd dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=enb dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vrefp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vrefn dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vcm dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {upb} -55 -65 0 0 0.15 0.15 {}
T {dnd} -55 -45 0 0 0.15 0.15 {}
T {en} -55 -25 0 0 0.15 0.15 {}
T {enb} -55 -5 0 0 0.15 0.15 {}
T {vrefp} -55 15 0 0 0.15 0.15 {}
T {vrefn} -55 35 0 0 0.15 0.15 {}
T {vcm} -55 55 0 0 0.15 0.15 {}
T {bp} 35 -5 0 0 0.15 0.15 {}
T {vdd} 5 -85 0 0 0.15 0.15 {}
T {vss} 5 70 0 0 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
T {@name} -50 95 0 0 0.2 0.2 {}
