comparator input-referred offset, slow differential ramp at the quantizer common mode

.include ../build/comparator.spice

.param vcmq = 0.7857
.param period = 5u
.param step = 0.1m
.param vstart = -20m
.param decisions = 400

Vdd vdd 0 {vdd}

* preamplifier bias as the quantizer makes it: 100 nA into a PMOS diode, 1:5 down to an NMOS diode
Ibias ibias 0 100n
Rbias ibias 0 1G
XMbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMbm vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* input ramp, one strobe every period, through the summing network impedance
Vinp rinp 0 PWL(0 {vcmq + (vstart - step*0.9)/2} {0.9*period + decisions*period} {vcmq + (vstart + decisions*step)/2})
Vinn rinn 0 PWL(0 {vcmq - (vstart - step*0.9)/2} {0.9*period + decisions*period} {vcmq - (vstart + decisions*step)/2})
Rinp rinp inp 10k
Rinn rinn inn 10k
Cinp inp 0 75f
Cinn inn 0 75f

* evaluation window and strobe as the clock generator gives them
Ven ren 0 PULSE(0 {vdd} 0.1u 5n 5n {0.9*period + 0.2u} {period})
Vstrobe rstrobe 0 PULSE(0 {vdd} {0.9*period} 5n 5n 1u {period})
Ren ren en 1k
Rstrobe rstrobe strobe 1k

Xdut inp inn en strobe vbn q vdd 0 comparator

* logic input behind the bridge
Cq q 0 5f

.tran 20n {0.9*period + decisions*period + 0.5u} 0 {period/10}
.save v(inp) v(inn) v(q)

.control
set num_threads=1
run
let vdiff = v(inp) - v(inn)

* count the low decisions rather than look for the first high one, so that a stray decision moves the
* result by one step only
let index = 0
let lows = 0
while index lt 400
  let tsample = 0.9*5u + index*5u + 0.5u
  meas tran qnow find v(q) at=$&tsample
  if qnow lt 0.8
    let lows = lows + 1
  end
  let index = index + 1
end

let tabove = 0.9*5u + lows*5u
let tbelow = tabove - 5u
meas tran vabove find vdiff at=$&tabove
meas tran vbelow find vdiff at=$&tbelow
let offset_mv = 1000*(vabove + vbelow)/2
if lows lt 1 or lows gt 399
  echo "no transition inside the ramp"
else
  echo "offset_mv = $&offset_mv"
end
.endc

.end
