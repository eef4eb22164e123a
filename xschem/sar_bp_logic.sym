v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @scale=1 @symname scale=@scale"
template="name=x1 scale=1"
extra="scale"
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
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=up dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=upb dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=dnd dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=en dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=enb dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {up} -55 -65 0 0 0.15 0.15 {}
T {dn} -55 -45 0 0 0.15 0.15 {}
T {upb} 55 -65 0 1 0.15 0.15 {}
T {dnd} 55 -45 0 1 0.15 0.15 {}
T {en} 55 -25 0 1 0.15 0.15 {}
T {enb} 55 -5 0 1 0.15 0.15 {}
T {vdd} 5 -85 0 0 0.15 0.15 {}
T {vss} 5 70 0 0 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
T {@name scale=@scale} -50 95 0 0 0.2 0.2 {}
