preamplifier hysteresis and gain of seven comparators with their offsets stored

.include ../build/comparator.spice

.param vcmq = 0.7857
.param swing = 0.15

Vdd vdd 0 {vdd}

* bias as the quantizer makes it
Ibias ibias 0 100n
Rbias ibias 0 1G
XMbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMbm vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* held in the storage slot, with the strobe low
Vaz az 0 {vdd}
Ven en 0 {vdd}
Vstrobe strobe 0 0
Vcm rvcm 0 {vcmq}
Rvcm rvcm vcm 10k

* The input is driven hard one way, released, driven the other way and
* released. A preamplifier with too much positive feedback stays where it was
* driven, so the two released outputs differ. The last 1 mV step gives the gain.
Vin in 0 PWL(0 {swing} 10u {swing} 10.1u 0 30u 0 30.1u {-swing} 40u {-swing} 40.1u 0 60u 0 60.1u 1m)
Binp inp 0 V = vcmq + v(in)/2
Binn inn 0 V = vcmq - v(in)/2

X1 inp inn en az vcm strobe vbn q1 vdd 0 comparator
X2 inp inn en az vcm strobe vbn q2 vdd 0 comparator
X3 inp inn en az vcm strobe vbn q3 vdd 0 comparator
X4 inp inn en az vcm strobe vbn q4 vdd 0 comparator
X5 inp inn en az vcm strobe vbn q5 vdd 0 comparator
X6 inp inn en az vcm strobe vbn q6 vdd 0 comparator
X7 inp inn en az vcm strobe vbn q7 vdd 0 comparator

.options method=gear reltol=1e-4
.tran 0.1u 80u 0 0.2u

.control
set num_threads=1
run
let worst = 0
let gain_min = 1e9
let gain_max = 0
foreach k 1 2 3 4 5 6 7
  let out = v(x{$k}.pp) - v(x{$k}.pn)
  meas tran after_high find out at=29.9u
  meas tran after_low find out at=59.9u
  meas tran stepped find out at=80u
  let apart = abs(after_high - after_low)
  if apart gt worst
    let worst = apart
  end
  let gain = (stepped - after_low)/1m
  if gain lt gain_min
    let gain_min = gain
  end
  if gain gt gain_max
    let gain_max = gain
  end
end
let hysteresis_mv = 1000*worst
echo "hysteresis_mv = $&hysteresis_mv"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
.endc

.end
