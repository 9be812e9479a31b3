v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist quantizer"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -10 30 -10 30 410 -30 410 -30 -10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=y1p dir=in}
L 4 -40 0 -30 0 {}
T {y1p} -28 -4 0 0 0.12 0.12 {}
B 5 37.5 7.5 42.5 12.5 {name=y1n dir=in}
L 4 40 10 30 10 {}
T {y1n} 28 6 0 1 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=y2p dir=in}
L 4 -40 20 -30 20 {}
T {y2p} -28 16 0 0 0.12 0.12 {}
B 5 37.5 27.5 42.5 32.5 {name=y2n dir=in}
L 4 40 30 30 30 {}
T {y2n} 28 26 0 1 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=y2xp dir=in}
L 4 -40 40 -30 40 {}
T {y2xp} -28 36 0 0 0.12 0.12 {}
B 5 37.5 47.5 42.5 52.5 {name=y2xn dir=in}
L 4 40 50 30 50 {}
T {y2xn} 28 46 0 1 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=dacxp dir=in}
L 4 -40 60 -30 60 {}
T {dacxp} -28 56 0 0 0.12 0.12 {}
B 5 37.5 67.5 42.5 72.5 {name=dacxn dir=in}
L 4 40 70 30 70 {}
T {dacxn} 28 66 0 1 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=t1p dir=in}
L 4 -40 80 -30 80 {}
T {t1p} -28 76 0 0 0.12 0.12 {}
B 5 37.5 87.5 42.5 92.5 {name=t1n dir=in}
L 4 40 90 30 90 {}
T {t1n} 28 86 0 1 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=t2p dir=in}
L 4 -40 100 -30 100 {}
T {t2p} -28 96 0 0 0.12 0.12 {}
B 5 37.5 107.5 42.5 112.5 {name=t2n dir=in}
L 4 40 110 30 110 {}
T {t2n} 28 106 0 1 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=t3p dir=in}
L 4 -40 120 -30 120 {}
T {t3p} -28 116 0 0 0.12 0.12 {}
B 5 37.5 127.5 42.5 132.5 {name=t3n dir=in}
L 4 40 130 30 130 {}
T {t3n} 28 126 0 1 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=t4p dir=in}
L 4 -40 140 -30 140 {}
T {t4p} -28 136 0 0 0.12 0.12 {}
B 5 37.5 147.5 42.5 152.5 {name=t4n dir=in}
L 4 40 150 30 150 {}
T {t4n} 28 146 0 1 0.12 0.12 {}
B 5 -42.5 157.5 -37.5 162.5 {name=t5p dir=in}
L 4 -40 160 -30 160 {}
T {t5p} -28 156 0 0 0.12 0.12 {}
B 5 37.5 167.5 42.5 172.5 {name=t5n dir=in}
L 4 40 170 30 170 {}
T {t5n} 28 166 0 1 0.12 0.12 {}
B 5 -42.5 177.5 -37.5 182.5 {name=t6p dir=in}
L 4 -40 180 -30 180 {}
T {t6p} -28 176 0 0 0.12 0.12 {}
B 5 37.5 187.5 42.5 192.5 {name=t6n dir=in}
L 4 40 190 30 190 {}
T {t6n} 28 186 0 1 0.12 0.12 {}
B 5 -42.5 197.5 -37.5 202.5 {name=t7p dir=in}
L 4 -40 200 -30 200 {}
T {t7p} -28 196 0 0 0.12 0.12 {}
B 5 37.5 207.5 42.5 212.5 {name=t7n dir=in}
L 4 40 210 30 210 {}
T {t7n} 28 206 0 1 0.12 0.12 {}
B 5 -42.5 217.5 -37.5 222.5 {name=vcmq dir=in}
L 4 -40 220 -30 220 {}
T {vcmq} -28 216 0 0 0.12 0.12 {}
B 5 37.5 227.5 42.5 232.5 {name=rst dir=in}
L 4 40 230 30 230 {}
T {rst} 28 226 0 1 0.12 0.12 {}
B 5 -42.5 237.5 -37.5 242.5 {name=rstb dir=in}
L 4 -40 240 -30 240 {}
T {rstb} -28 236 0 0 0.12 0.12 {}
B 5 37.5 247.5 42.5 252.5 {name=rstt dir=in}
L 4 40 250 30 250 {}
T {rstt} 28 246 0 1 0.12 0.12 {}
B 5 -42.5 257.5 -37.5 262.5 {name=evl dir=in}
L 4 -40 260 -30 260 {}
T {evl} -28 256 0 0 0.12 0.12 {}
B 5 37.5 267.5 42.5 272.5 {name=evlb dir=in}
L 4 40 270 30 270 {}
T {evlb} 28 266 0 1 0.12 0.12 {}
B 5 -42.5 277.5 -37.5 282.5 {name=strobe dir=in}
L 4 -40 280 -30 280 {}
T {strobe} -28 276 0 0 0.12 0.12 {}
B 5 37.5 387.5 42.5 392.5 {name=pre dir=in}
L 4 40 390 30 390 {}
T {pre} 28 386 0 1 0.12 0.12 {}
B 5 37.5 287.5 42.5 292.5 {name=ibias dir=inout}
L 4 40 290 30 290 {}
T {ibias} 28 286 0 1 0.12 0.12 {}
B 5 -42.5 297.5 -37.5 302.5 {name=q1 dir=out}
L 4 -40 300 -30 300 {}
T {q1} -28 296 0 0 0.12 0.12 {}
B 5 37.5 307.5 42.5 312.5 {name=q2 dir=out}
L 4 40 310 30 310 {}
T {q2} 28 306 0 1 0.12 0.12 {}
B 5 -42.5 317.5 -37.5 322.5 {name=q3 dir=out}
L 4 -40 320 -30 320 {}
T {q3} -28 316 0 0 0.12 0.12 {}
B 5 37.5 327.5 42.5 332.5 {name=q4 dir=out}
L 4 40 330 30 330 {}
T {q4} 28 326 0 1 0.12 0.12 {}
B 5 -42.5 337.5 -37.5 342.5 {name=q5 dir=out}
L 4 -40 340 -30 340 {}
T {q5} -28 336 0 0 0.12 0.12 {}
B 5 37.5 347.5 42.5 352.5 {name=q6 dir=out}
L 4 40 350 30 350 {}
T {q6} 28 346 0 1 0.12 0.12 {}
B 5 -42.5 357.5 -37.5 362.5 {name=q7 dir=out}
L 4 -40 360 -30 360 {}
T {q7} -28 356 0 0 0.12 0.12 {}
B 5 37.5 367.5 42.5 372.5 {name=vdd dir=inout}
L 4 40 370 30 370 {}
T {vdd} 28 366 0 1 0.12 0.12 {}
B 5 -42.5 377.5 -37.5 382.5 {name=vss dir=inout}
L 4 -40 380 -30 380 {}
T {vss} -28 376 0 0 0.12 0.12 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
T {quantizer} -30 415 0 0 0.2 0.2 {}
