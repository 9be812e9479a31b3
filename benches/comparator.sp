comparator input-referred offset with its offset storage, slow differential steps at the quantizer common mode

.include ../build/comparator.spice

.param vcmq = 0.7857
.param period = 10u
.param step = 0.1m
.param vstart = -8m
.param decisions = 160

Vdd vdd 0 {vdd}

* preamplifier bias as the quantizer makes it: 100 nA into a PMOS diode, 1:5 down to an NMOS diode
Ibias ibias 0 100n
Rbias ibias 0 1G
XMbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMbm vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* slots of one period: offset storage until 6.5 us, evaluation from 6.6 us, strobe at 9 us
Vaz raz 0 PULSE(0 {vdd} 0.5u 5n 5n 6u {period})
Ven ren 0 PULSE(0 {vdd} 4.5u 5n 5n 5.3u {period})
Vstrobe rstrobe 0 PULSE(0 {vdd} 9u 5n 5n 0.5u {period})
Vevaluate evaluate 0 PULSE(0 1 6.6u 5n 5n 3.3u {period})
Raz raz az 1k
Ren ren en 1k
Rstrobe rstrobe strobe 1k
Revaluate evaluate 0 1G

* The input sits at vcmq in the storage slot, as the top plates do, and steps to
* the ramp value for evaluation; the ramp reaches vstart + k step at strobe k.
Vramp ramp 0 PWL(0 {vstart - 0.9*step} {9u + decisions*period} {vstart + decisions*step})
Rramp ramp 0 1G
Binp inp_source 0 V = vcmq + v(evaluate)*v(ramp)/2
Binn inn_source 0 V = vcmq - v(evaluate)*v(ramp)/2
Rinp inp_source inp 10k
Rinn inn_source inn 10k
Cinp inp 0 75f
Cinn inn 0 75f
Vcm rvcm 0 {vcmq}
Rvcm rvcm vcm 10k
Cvcm vcm 0 1p

Xdut inp inn en az vcm strobe vbn q vdd 0 comparator

* logic input behind the bridge
Cq q 0 5f

.tran 20n {9u + decisions*period} 0 0.5u
.save v(ramp) v(q)

.control
set num_threads=1
run

* count the low decisions rather than look for the first high one, so that a
* stray decision moves the result by one step only
let index = 0
let lows = 0
while index lt 160
  let tsample = 9u + index*10u + 0.7u
  meas tran qnow find v(q) at=$&tsample
  if qnow lt 0.8
    let lows = lows + 1
  end
  let index = index + 1
end

let tabove = 9u + lows*10u
let tbelow = tabove - 10u
meas tran vabove find v(ramp) at=$&tabove
meas tran vbelow find v(ramp) at=$&tbelow
let offset_mv = 1000*(vabove + vbelow)/2
if lows lt 1 or lows gt 159
  echo "no transition inside the ramp"
else
  echo "offset_mv = $&offset_mv"
end
.endc

.end
