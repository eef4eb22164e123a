v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=trim7 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=trim6 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim5 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim4 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim3 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trim1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trim0 dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=di_p dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=di_n dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {trim7} -75 -76 0 0 0.15 0.15 {}
T {trim6} -75 -56 0 0 0.15 0.15 {}
T {trim5} -75 -36 0 0 0.15 0.15 {}
T {trim4} -75 -16 0 0 0.15 0.15 {}
T {trim3} -75 4 0 0 0.15 0.15 {}
T {trim2} -75 24 0 0 0.15 0.15 {}
T {trim1} -75 44 0 0 0.15 0.15 {}
T {trim0} -75 64 0 0 0.15 0.15 {}
T {di_p} 75 -56 0 1 0.15 0.15 {}
T {di_n} 75 -36 0 1 0.15 0.15 {}
T {vdd} 5 -86 0 0 0.15 0.15 {}
T {vss} 5 74 0 0 0.15 0.15 {}
T {@symname} -60 40 0 0 0.2 0.2 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
