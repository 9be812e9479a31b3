v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist ladder"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -10 30 -10 30 380 -30 380 -30 -10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vrefp dir=inout}
L 4 -40 0 -30 0 {}
T {vrefp} -28 -4 0 0 0.12 0.12 {}
B 5 37.5 7.5 42.5 12.5 {name=vrefn dir=inout}
L 4 40 10 30 10 {}
T {vrefn} 28 6 0 1 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=tap1 dir=out}
L 4 -40 20 -30 20 {}
T {tap1} -28 16 0 0 0.12 0.12 {}
B 5 37.5 27.5 42.5 32.5 {name=tap2 dir=out}
L 4 40 30 30 30 {}
T {tap2} 28 26 0 1 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=tap3 dir=out}
L 4 -40 40 -30 40 {}
T {tap3} -28 36 0 0 0.12 0.12 {}
B 5 37.5 47.5 42.5 52.5 {name=tap4 dir=out}
L 4 40 50 30 50 {}
T {tap4} 28 46 0 1 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=tap5 dir=out}
L 4 -40 60 -30 60 {}
T {tap5} -28 56 0 0 0.12 0.12 {}
B 5 37.5 67.5 42.5 72.5 {name=tap6 dir=out}
L 4 40 70 30 70 {}
T {tap6} 28 66 0 1 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=tap7 dir=out}
L 4 -40 80 -30 80 {}
T {tap7} -28 76 0 0 0.12 0.12 {}
B 5 37.5 87.5 42.5 92.5 {name=tap8 dir=out}
L 4 40 90 30 90 {}
T {tap8} 28 86 0 1 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=tap9 dir=out}
L 4 -40 100 -30 100 {}
T {tap9} -28 96 0 0 0.12 0.12 {}
B 5 37.5 107.5 42.5 112.5 {name=tap10 dir=out}
L 4 40 110 30 110 {}
T {tap10} 28 106 0 1 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=tap11 dir=out}
L 4 -40 120 -30 120 {}
T {tap11} -28 116 0 0 0.12 0.12 {}
B 5 37.5 127.5 42.5 132.5 {name=tap12 dir=out}
L 4 40 130 30 130 {}
T {tap12} 28 126 0 1 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=tap13 dir=out}
L 4 -40 140 -30 140 {}
T {tap13} -28 136 0 0 0.12 0.12 {}
B 5 37.5 147.5 42.5 152.5 {name=dac2ep dir=out}
L 4 40 150 30 150 {}
T {dac2ep} 28 146 0 1 0.12 0.12 {}
B 5 -42.5 157.5 -37.5 162.5 {name=dac2en dir=out}
L 4 -40 160 -30 160 {}
T {dac2en} -28 156 0 0 0.12 0.12 {}
B 5 37.5 167.5 42.5 172.5 {name=dac2op dir=out}
L 4 40 170 30 170 {}
T {dac2op} 28 166 0 1 0.12 0.12 {}
B 5 -42.5 177.5 -37.5 182.5 {name=dac2on dir=out}
L 4 -40 180 -30 180 {}
T {dac2on} -28 176 0 0 0.12 0.12 {}
B 5 37.5 187.5 42.5 192.5 {name=s2e0 dir=in}
L 4 40 190 30 190 {}
T {s2e0} 28 186 0 1 0.12 0.12 {}
B 5 -42.5 197.5 -37.5 202.5 {name=s2e1 dir=in}
L 4 -40 200 -30 200 {}
T {s2e1} -28 196 0 0 0.12 0.12 {}
B 5 37.5 207.5 42.5 212.5 {name=s2e2 dir=in}
L 4 40 210 30 210 {}
T {s2e2} 28 206 0 1 0.12 0.12 {}
B 5 -42.5 217.5 -37.5 222.5 {name=s2e3 dir=in}
L 4 -40 220 -30 220 {}
T {s2e3} -28 216 0 0 0.12 0.12 {}
B 5 37.5 227.5 42.5 232.5 {name=s2e4 dir=in}
L 4 40 230 30 230 {}
T {s2e4} 28 226 0 1 0.12 0.12 {}
B 5 -42.5 237.5 -37.5 242.5 {name=s2e5 dir=in}
L 4 -40 240 -30 240 {}
T {s2e5} -28 236 0 0 0.12 0.12 {}
B 5 37.5 247.5 42.5 252.5 {name=s2e6 dir=in}
L 4 40 250 30 250 {}
T {s2e6} 28 246 0 1 0.12 0.12 {}
B 5 -42.5 257.5 -37.5 262.5 {name=s2e7 dir=in}
L 4 -40 260 -30 260 {}
T {s2e7} -28 256 0 0 0.12 0.12 {}
B 5 37.5 267.5 42.5 272.5 {name=s2o0 dir=in}
L 4 40 270 30 270 {}
T {s2o0} 28 266 0 1 0.12 0.12 {}
B 5 -42.5 277.5 -37.5 282.5 {name=s2o1 dir=in}
L 4 -40 280 -30 280 {}
T {s2o1} -28 276 0 0 0.12 0.12 {}
B 5 37.5 287.5 42.5 292.5 {name=s2o2 dir=in}
L 4 40 290 30 290 {}
T {s2o2} 28 286 0 1 0.12 0.12 {}
B 5 -42.5 297.5 -37.5 302.5 {name=s2o3 dir=in}
L 4 -40 300 -30 300 {}
T {s2o3} -28 296 0 0 0.12 0.12 {}
B 5 37.5 307.5 42.5 312.5 {name=s2o4 dir=in}
L 4 40 310 30 310 {}
T {s2o4} 28 306 0 1 0.12 0.12 {}
B 5 -42.5 317.5 -37.5 322.5 {name=s2o5 dir=in}
L 4 -40 320 -30 320 {}
T {s2o5} -28 316 0 0 0.12 0.12 {}
B 5 37.5 327.5 42.5 332.5 {name=s2o6 dir=in}
L 4 40 330 30 330 {}
T {s2o6} 28 326 0 1 0.12 0.12 {}
B 5 -42.5 337.5 -37.5 342.5 {name=s2o7 dir=in}
L 4 -40 340 -30 340 {}
T {s2o7} -28 336 0 0 0.12 0.12 {}
B 5 37.5 347.5 42.5 352.5 {name=vdd dir=inout}
L 4 40 350 30 350 {}
T {vdd} 28 346 0 1 0.12 0.12 {}
B 5 -42.5 357.5 -37.5 362.5 {name=vss dir=inout}
L 4 -40 360 -30 360 {}
T {vss} -28 356 0 0 0.12 0.12 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
T {ladder} -30 385 0 0 0.2 0.2 {}
