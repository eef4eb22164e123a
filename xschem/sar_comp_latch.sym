v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=comp_en dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=eval dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=evalb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=decision dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -75 -46 0 0 0.15 0.15 {}
T {comp_en} -75 -26 0 0 0.15 0.15 {}
T {outp} -75 -6 0 0 0.15 0.15 {}
T {outn} -75 14 0 0 0.15 0.15 {}
T {eval} 75 -46 0 1 0.15 0.15 {}
T {evalb} 75 -26 0 1 0.15 0.15 {}
T {decision} 75 -6 0 1 0.15 0.15 {}
T {vdd} 5 -56 0 0 0.15 0.15 {}
T {vss} 5 44 0 0 0.15 0.15 {}
T {@symname} -60 30 0 0 0.2 0.2 {}
T {@name} -60 -85 0 0 0.2 0.2 {}
