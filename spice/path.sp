* one path of cunning-pair: first integrator, chopper integrator, quantizer

.subckt path vinp vinn vrefp vrefn vcm vcmi vcmq
+ t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ s0 s1 s2 s3 s4 s5 s6 s7
+ pa pab pat pb pbb pbt chop clr rst rstb rstt evl evlb strobe pre
+ ib1 ib2 ibq y2xp y2xn dacxp dacxn
+ y2p y2n q1 q2 q3 q4 q5 q6 q7 vdd1 vdd2 vddq vss

xinteg1 vinp vinn vrefp vrefn vcm vcmi s0 s1 s2 s3 s4 s5 s6 s7
+ pa pab pat pb pbb pbt clr y1p y1n ib1 vdd1 vss integ1

xinteg2 y1p y1n y2xp y2xn dacxp dacxn vcm vcmi
+ pa pab pat pb pbb pbt chop clr y2p y2n ib2 vdd2 vss integ2

xquantizer y1p y1n y2p y2n y2xp y2xn dacxp dacxn
+ t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ vcmq rst rstb rstt evl evlb strobe pre ibq q1 q2 q3 q4 q5 q6 q7 vddq vss quantizer

* y1 runs between the integrators and the quantizer of its own path
cw_y1p y1p vss 8f
cw_y1n y1n vss 8f
.ends path
