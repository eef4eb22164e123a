v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 0 -90 0 -70 {}
L 4 0 150 0 170 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=eval dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=evalb dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=lownoise dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=trim7 dir=in}
B 5 97.5 7.5 102.5 12.5 {name=trim6 dir=in}
B 5 97.5 27.5 102.5 32.5 {name=trim5 dir=in}
B 5 97.5 47.5 102.5 52.5 {name=trim4 dir=in}
B 5 97.5 67.5 102.5 72.5 {name=trim3 dir=in}
B 5 97.5 87.5 102.5 92.5 {name=trim2 dir=in}
B 5 97.5 107.5 102.5 112.5 {name=trim1 dir=in}
B 5 97.5 127.5 102.5 132.5 {name=trim0 dir=in}
T {inp} -75 -56 0 0 0.15 0.15 {}
T {inn} -75 -36 0 0 0.15 0.15 {}
T {eval} -75 -16 0 0 0.15 0.15 {}
T {evalb} -75 4 0 0 0.15 0.15 {}
T {lownoise} -75 24 0 0 0.15 0.15 {}
T {outp} 75 -56 0 1 0.15 0.15 {}
T {outn} 75 -36 0 1 0.15 0.15 {}
T {vdd} 5 -66 0 0 0.15 0.15 {}
T {vss} 5 134 0 0 0.15 0.15 {}
T {trim7} 75 -16 0 1 0.15 0.15 {}
T {trim6} 75 4 0 1 0.15 0.15 {}
T {trim5} 75 24 0 1 0.15 0.15 {}
T {trim4} 75 44 0 1 0.15 0.15 {}
T {trim3} 75 64 0 1 0.15 0.15 {}
T {trim2} 75 84 0 1 0.15 0.15 {}
T {trim1} 75 104 0 1 0.15 0.15 {}
T {trim0} 75 124 0 1 0.15 0.15 {}
T {@symname} -60 120 0 0 0.2 0.2 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
