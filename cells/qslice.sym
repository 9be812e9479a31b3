v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist qslice"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -10 30 -10 30 210 -30 210 -30 -10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=ap dir=in}
L 4 -40 0 -30 0 {}
T {ap} -28 -4 0 0 0.12 0.12 {}
B 5 37.5 7.5 42.5 12.5 {name=an dir=in}
L 4 40 10 30 10 {}
T {an} 28 6 0 1 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=cp dir=in}
L 4 -40 20 -30 20 {}
T {cp} -28 16 0 0 0.12 0.12 {}
B 5 37.5 27.5 42.5 32.5 {name=cn dir=in}
L 4 40 30 30 30 {}
T {cn} 28 26 0 1 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=tp dir=in}
L 4 -40 40 -30 40 {}
T {tp} -28 36 0 0 0.12 0.12 {}
B 5 37.5 47.5 42.5 52.5 {name=tn dir=in}
L 4 40 50 30 50 {}
T {tn} 28 46 0 1 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=y2xp dir=in}
L 4 -40 60 -30 60 {}
T {y2xp} -28 56 0 0 0.12 0.12 {}
B 5 37.5 67.5 42.5 72.5 {name=y2xn dir=in}
L 4 40 70 30 70 {}
T {y2xn} 28 66 0 1 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vcmq dir=in}
L 4 -40 80 -30 80 {}
T {vcmq} -28 76 0 0 0.12 0.12 {}
B 5 37.5 87.5 42.5 92.5 {name=rst dir=in}
L 4 40 90 30 90 {}
T {rst} 28 86 0 1 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=rstb dir=in}
L 4 -40 100 -30 100 {}
T {rstb} -28 96 0 0 0.12 0.12 {}
B 5 37.5 107.5 42.5 112.5 {name=rstt dir=in}
L 4 40 110 30 110 {}
T {rstt} 28 106 0 1 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=evl dir=in}
L 4 -40 120 -30 120 {}
T {evl} -28 116 0 0 0.12 0.12 {}
B 5 37.5 127.5 42.5 132.5 {name=evlb dir=in}
L 4 40 130 30 130 {}
T {evlb} 28 126 0 1 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=strobe dir=in}
L 4 -40 140 -30 140 {}
T {strobe} -28 136 0 0 0.12 0.12 {}
B 5 37.5 147.5 42.5 152.5 {name=pre dir=in}
L 4 40 150 30 150 {}
T {pre} 28 146 0 1 0.12 0.12 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vbn dir=in}
L 4 -40 160 -30 160 {}
T {vbn} -28 156 0 0 0.12 0.12 {}
B 5 37.5 167.5 42.5 172.5 {name=q dir=out}
L 4 40 170 30 170 {}
T {q} 28 166 0 1 0.12 0.12 {}
B 5 -42.5 177.5 -37.5 182.5 {name=vdd dir=inout}
L 4 -40 180 -30 180 {}
T {vdd} -28 176 0 0 0.12 0.12 {}
B 5 37.5 187.5 42.5 192.5 {name=vss dir=inout}
L 4 40 190 30 190 {}
T {vss} 28 186 0 1 0.12 0.12 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
T {qslice} -30 215 0 0 0.2 0.2 {}
