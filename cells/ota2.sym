v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist ota2"
template="name=x1"}
G {}
V {}
S {}
E {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
L 4 -100 -70 -80 -70 {}
T {inp} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
L 4 -100 -50 -80 -50 {}
T {inn} -75 -56 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
L 4 80 -10 100 -10 {}
T {outp} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
L 4 80 10 100 10 {}
T {outn} 75 4 0 1 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ibias dir=inout}
L 4 -100 -10 -80 -10 {}
T {ibias} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pa dir=in}
L 4 -100 10 -80 10 {}
T {pa} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pab dir=in}
L 4 -100 30 -80 30 {}
T {pab} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pb dir=in}
L 4 -100 50 -80 50 {}
T {pb} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pbb dir=in}
L 4 -100 70 -80 70 {}
T {pbb} -75 64 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
B 4 -80 -90 80 90 {fill=false}
T {@name} -80 -110 0 0 0.2 0.2 {}
T {ota2} 5 -85 0 0 0.2 0.2 {}
