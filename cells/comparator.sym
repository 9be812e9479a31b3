v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist comparator"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -10 30 -10 30 100 -30 100 -30 -10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=inp dir=in}
L 4 -40 0 -30 0 {}
T {inp} -28 -4 0 0 0.12 0.12 {}
B 5 37.5 7.5 42.5 12.5 {name=inn dir=in}
L 4 40 10 30 10 {}
T {inn} 28 6 0 1 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=en dir=in}
L 4 -40 20 -30 20 {}
T {en} -28 16 0 0 0.12 0.12 {}
B 5 37.5 27.5 42.5 32.5 {name=az dir=in}
L 4 40 30 30 30 {}
T {az} 28 26 0 1 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vcm dir=in}
L 4 -40 40 -30 40 {}
T {vcm} -28 36 0 0 0.12 0.12 {}
B 5 37.5 47.5 42.5 52.5 {name=strobe dir=in}
L 4 40 50 30 50 {}
T {strobe} 28 46 0 1 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vbn dir=in}
L 4 -40 60 -30 60 {}
T {vbn} -28 56 0 0 0.12 0.12 {}
B 5 37.5 67.5 42.5 72.5 {name=q dir=out}
L 4 40 70 30 70 {}
T {q} 28 66 0 1 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vdd dir=inout}
L 4 -40 80 -30 80 {}
T {vdd} -28 76 0 0 0.12 0.12 {}
B 5 37.5 87.5 42.5 92.5 {name=vss dir=inout}
L 4 40 90 30 90 {}
T {vss} 28 86 0 1 0.12 0.12 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
T {comparator} -30 105 0 0 0.2 0.2 {}
