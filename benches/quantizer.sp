quantizer with the ladder, static transfer on a slow ramp of v

.include ../build/comparator.spice
.include ../build/quantizer.spice
.include ../build/ladder.spice

.param step = 3.125m
.param decisions = 321

Vdd vdd 0 {vdd}

* references and ladder
Vrefp rrefp 0 {vrefp}
Vrefn rrefn 0 {vrefn}
Rrefp rrefp vrefp 100
Rrefn rrefn vrefn 100
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ s2e0 s2e1 s2e2 s2e3 s2e4 s2e5 s2e6 s2e7 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6 s2o7 vdd 0 ladder

* both dac2 outputs parked at code 3 and loaded as in the loop
Rs2e0 s2e0 0 1k
Rs2e1 s2e1 0 1k
Rs2e2 s2e2 0 1k
Rs2e3 s2e3 vdd 1k
Rs2e4 s2e4 0 1k
Rs2e5 s2e5 0 1k
Rs2e6 s2e6 0 1k
Rs2e7 s2e7 0 1k
Rs2o0 s2o0 0 1k
Rs2o1 s2o1 0 1k
Rs2o2 s2o2 0 1k
Rs2o3 s2o3 vdd 1k
Rs2o4 s2o4 0 1k
Rs2o5 s2o5 0 1k
Rs2o6 s2o6 0 1k
Rs2o7 s2o7 0 1k
Cdac2ep dac2ep 0 375f
Cdac2en dac2en 0 375f
Cdac2op dac2op 0 375f
Cdac2on dac2on 0 375f

* loop nodes: y1 ramps so that v sweeps -0.5 V to +0.5 V, one strobe every 6 us
Vy1p ry1p 0 PWL(0 {0.9 + (-0.5 - step)/2} {6u + decisions*6u} {0.9 + (-0.5 + decisions*step)/2})
Vy1n ry1n 0 PWL(0 {0.9 - (-0.5 - step)/2} {6u + decisions*6u} {0.9 - (-0.5 + decisions*step)/2})
Ry1p ry1p y1p 2k
Ry1n ry1n y1n 2k
Vmid rmid 0 0.9
Ry2p rmid y2p 2k
Ry2n rmid y2n 2k
Ry2xp rmid y2xp 2k
Ry2xn rmid y2xn 2k
Rdacxp rmid dacxp 200k
Rdacxn rmid dacxn 200k

* clock generator edges, 6 us period
Vstrobe rstrobe 0 PULSE(0 {vdd} 6u 2n 2n 1u 6u)
Vevl revl 0 PULSE(0 {vdd} 2.6u 2n 2n 3.7u 6u)
Vevlb revlb 0 PULSE({vdd} 0 2.6u 2n 2n 3.7u 6u)
Vrst rrst 0 PULSE(0 {vdd} 0.35u 2n 2n 2.15u 6u)
Vrstb rrstb 0 PULSE({vdd} 0 0.35u 2n 2n 2.15u 6u)
Vrstt rrstt 0 PULSE(0 {vdd} 0.35u 2n 2n 2.05u 6u)
Rstrobe rstrobe strobe 1k
Revl revl evl 1k
Revlb revlb evlb 1k
Rrst rrst rst 1k
Rrstb rrstb rstb 1k
Rrstt rrstt rstt 1k
* preamplifiers biased throughout, since this bench has no reset slot to lead
Vpre rpre 0 {vdd}
Rpre rpre pre 1k

Ibias ibias 0 100n
Rbias ibias 0 1G

Xdut y1p y1n y2p y2n y2xp y2xn dacxp dacxn
+ tap4 tap10 tap5 tap9 tap6 tap8 tap7 tap7 tap8 tap6 tap9 tap5 tap10 tap4
+ tap5 rst rstb rstt evl evlb strobe pre ibias q1 q2 q3 q4 q5 q6 q7 vdd 0 quantizer

* logic inputs behind the bridges
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f

.tran 20n 1927u 0 0.5u
.save v(y1p) v(y1n) v(y2p) v(y2n) v(y2xp) v(y2xn) v(dacxp) v(dacxn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set num_threads=1
run
let v = v(y1p) - v(y1n) - v(y2p) + v(y2n) + 2*(v(y2xp) - v(y2xn)) - v(dacxp) + v(dacxn)
let lsb = 0.8/7
let seen = vector(8)*0
let first = vector(7)*0 - 1

* one decision per strobe, read 0.5 us later
let bits = vector(7)*0
let index = 0
while index lt 321
  let tsample = 6u + index*6u + 0.5u
  meas tran b1 find v(q1) at=$&tsample
  meas tran b2 find v(q2) at=$&tsample
  meas tran b3 find v(q3) at=$&tsample
  meas tran b4 find v(q4) at=$&tsample
  meas tran b5 find v(q5) at=$&tsample
  meas tran b6 find v(q6) at=$&tsample
  meas tran b7 find v(q7) at=$&tsample
  let bits[0] = b1
  let bits[1] = b2
  let bits[2] = b3
  let bits[3] = b4
  let bits[4] = b5
  let bits[5] = b6
  let bits[6] = b7
  let code = 0
  let k = 0
  while k lt 7
    if bits[k] gt 0.8
      let code = code + 1
      if first[k] lt 0
        let first[k] = index
      end
    end
    let k = k + 1
  end
  let seen[code] = 1
  let index = index + 1
end

* transition midway between the last strobe below and the first above
let codes_seen = mean(seen)*8
echo "codes_seen = $&codes_seen"
let worst = 0
let k = 0
while k lt 7
  let number = k + 1
  if first[k] lt 1
    echo "transition $&number not inside the ramp"
    let worst = 99
  else
    let tabove = 6u + first[k]*6u
    let tbelow = tabove - 6u
    meas tran vabove find v at=$&tabove
    meas tran vbelow find v at=$&tbelow
    let vt = 1000*(vabove + vbelow)/2
    let error = abs(vt/1000 - (number - 4)*lsb)/lsb
    if error gt worst
      let worst = error
    end
    echo "transition{$&number}_mv = $&vt"
  end
  let k = k + 1
end
echo "worst_error_lsb = $&worst"
.endc

.end
