quantizer of the even path clocked by the clock generator, loop terms stepped between the slots

.include ../build/clkgen.spice
.include ../build/comparator.spice
.include ../build/quantizer.spice
.include ../build/ladder.spice

.param tclk = 62.5u
.param tfirst = 30u
.param first = 2
.param decisions = 58
.param vend = 0.5
.param fs = {vrefp - vrefn}
.param vcm = 0.9
.param tstop = {tfirst + (first + decisions)*tclk}

* loop phase timing
.param dmove = 0.6u
.param tsettle = 6u
.param dselect = 0.44u
.param tselect = 2n

* Decision sequence with a fixed seed. v rises from -0.5 V to +0.5 V and visits
* every threshold at 0.015, 0.06, 0.105 and 0.15 LSB on each side, so that a
* transition off by more than 0.105 LSB reads above 0.1 LSB and one off by less
* than 0.06 LSB reads below it. y2 and y2x are drawn within +-0.4 V, and the
* other path's code is drawn so that y1 stays within +-0.6 V.
.func draw(n, seed) {sin(n*12.9898 + seed*78.233)*43758.5453 - floor(sin(n*12.9898 + seed*78.233)*43758.5453)}
.func cluster(i) {floor((i - 1)/8)}
.func place(i) {i - 1 - 8*cluster(i)}
.func nudge(j) {(j < 4 ? -1 : 1)*(0.015 + 0.045*(abs(j - 3.5) - 0.5))}
.func visit(i) {i < 1 ? -vend : (i > 56 ? vend : (cluster(i) - 3 + nudge(place(i)))*fs/7)}
.func vseq(n) {visit(n - first)}
.func y2seq(n) {0.4*(2*draw(n, 1) - 1)}
.func y2xseq(n) {0.4*(2*draw(n, 2) - 1)}
.func wseq(n) {vseq(n) + y2seq(n) - 2*y2xseq(n)}
.func aim(n) {min(fs, max(-fs, 0.5*(2*draw(n, 3) - 1) - wseq(n)))}
.func cxseq(n) {min(7, max(0, floor(4 + 3.5*aim(n)/fs)))}
.func codelevel(c) {(2*c - 7)*fs/7}
.func y1seq(n) {wseq(n) + codelevel(cxseq(n))}
.func picked(n, k) {cxseq(n) == k ? 1 : 0}

* waveforms; decision n falls on clk edge n, and m counts the edges passed.
* Smooth steps keep source corners away from the solver's breakpoints.
.func ease(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(3.14159265*x))}
.func glide(a, b, x) {a + (b - a)*ease(x)}
.func afterrise(t, delay) {floor((t - tfirst - delay)/tclk)}
.func afterfall(t, delay) {floor((t - tfirst - tclk/2 - delay)/tclk)}
.func fromrise(t, m, delay) {t - tfirst - m*tclk - delay}
.func fromfall(t, m, delay) {t - tfirst - tclk/2 - m*tclk - delay}
.func y2at(t, m) {glide(y2seq(m), y2seq(m + 1), fromrise(t, m, dmove)/tsettle)}
.func y1at(t, m) {glide(y1seq(m), y1seq(m + 1), fromfall(t, m, dmove)/tsettle)}
.func y2xat(t, m) {glide(y2xseq(m), y2xseq(m + 1), fromfall(t, m, dmove)/tsettle)}
.func selectat(t, m, k) {vdd*glide(picked(m, k), picked(m + 1, k), fromfall(t, m, dselect)/tselect)}
.func y2wave(t) {y2at(t, afterrise(t, dmove))}
.func y1wave(t) {y1at(t, afterfall(t, dmove))}
.func y2xwave(t) {y2xat(t, afterfall(t, dmove))}
.func selectwave(t, k) {selectat(t, afterfall(t, dselect), k)}

* supply ramp from zero, as in the whole circuit
Vdd vdd 0 PWL(0 0 10u {vdd})

* references with a board source impedance and bypass
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* 16 kHz clock, 5 ns edges
Vclk clk_source 0 PULSE(0 {vdd} {tfirst} 5n 5n {tclk/2 - 5n} {tclk})
Rclk clk_source clk 100

* bias branches as kit nmos mirror outputs
Iref 0 nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclk ibias_clk nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMquant ibias_quant nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbias_clk ibias_clk 0 10f
cwbias_quant ibias_quant 0 10f

xclkgen clk ibias_clk half lclk strobe_e strobe_o
+ pa_e pab_e pat_e pb_e pbb_e pbt_e rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o
+ vdd 0 clkgen

* integrator and odd-path loads on the clock generator, estimated
cpa_e pa_e 0 50f
cpab_e pab_e 0 50f
cpat_e pat_e 0 50f
cpb_e pb_e 0 50f
cpbb_e pbb_e 0 50f
cpbt_e pbt_e 0 50f
cpa_o pa_o 0 50f
cpab_o pab_o 0 50f
cpat_o pat_o 0 50f
cpb_o pb_o 0 50f
cpbb_o pbb_o 0 50f
cpbt_o pbt_o 0 50f
crst_o rst_o 0 50f
crstb_o rstb_o 0 50f
crstt_o rstt_o 0 50f
cevl_o evl_o 0 50f
cevlb_o evlb_o 0 50f
cstrobe_o strobe_o 0 50f
cpre_o pre_o 0 20f
clclk lclk 0 60f
chalf half 0 5f

* ladder; the even DAC2 is parked at code 4, the odd one follows the drawn code
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dacxp dacxn
+ 0 0 0 0 vdd 0 0 0 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6 s2o7 vdd 0 ladder
Bs2o0 s2o0 0 V = selectwave(time, 0)
Bs2o1 s2o1 0 V = selectwave(time, 1)
Bs2o2 s2o2 0 V = selectwave(time, 2)
Bs2o3 s2o3 0 V = selectwave(time, 3)
Bs2o4 s2o4 0 V = selectwave(time, 4)
Bs2o5 s2o5 0 V = selectwave(time, 5)
Bs2o6 s2o6 0 V = selectwave(time, 6)
Bs2o7 s2o7 0 V = selectwave(time, 7)

* DAC2 loads: routes, and C1 of the even chopper integrator
cdac2ep dac2ep 0 10f
cdac2en dac2en 0 10f
cdacxp dacxp 0 210f
cdacxn dacxn 0 210f

* OTA outputs: y1 moves in phase B, y2 in phase A, y2x in the odd path's phase A
By1p y1p_source 0 V = vcm + y1wave(time)/2
By1n y1n_source 0 V = vcm - y1wave(time)/2
By2p y2p_source 0 V = vcm + y2wave(time)/2
By2n y2n_source 0 V = vcm - y2wave(time)/2
By2xp y2xp_source 0 V = vcm + y2xwave(time)/2
By2xn y2xn_source 0 V = vcm - y2xwave(time)/2
Ry1p y1p_source y1p 3k
Ry1n y1n_source y1n 3k
Ry2p y2p_source y2p 3k
Ry2n y2n_source y2n 3k
Ry2xp y2xp_source y2xp 3k
Ry2xn y2xn_source y2xn 3k

* rest of the loop on the OTA outputs: chopper-integrator capacitors, the odd
* quantizer's summing units and routes
cy1p y1p 0 210f
cy1n y1n 0 210f
cy2p y2p 0 565f
cy2n y2n 0 565f
cy2xp y2xp 0 390f
cy2xn y2xn 0 390f

Xdut y1p y1n y2p y2n y2xp y2xn dacxp dacxn
+ tap4 tap10 tap5 tap9 tap6 tap8 tap7 tap7 tap8 tap6 tap9 tap5 tap10 tap4
+ tap5 rst_e rstb_e rstt_e evl_e evlb_e strobe_e pre_e ibias_quant q1 q2 q3 q4 q5 q6 q7 vdd 0 quantizer

* logic inputs behind the bridges
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

* whole-circuit solver settings, which override the signoff options on purpose;
* the whole-circuit decks set xtrtol to 7 for their XSPICE devices
.options klu bypass=1 method=gear reltol=3e-3 trtol=7
.tran 31.25u {tstop} 0 2u uic

.control
set num_threads=1
save v(clk) v(lclk) v(strobe_e) v(rstt_e) v(vdd)
+ v(y1p) v(y1n) v(y2p) v(y2n) v(y2xp) v(y2xn) v(dacxp) v(dacxn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(vrefp_source) v(vrefn_source)
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let y2x = v(y2xp) - v(y2xn)
let dacx = v(dacxp) - v(dacxn)
let vh = v(vdd)[length(v(vdd)) - 1]/2

* timing as in the parameters above
let period = 62.5u
let tfirst = 30u
let first = 2
let decisions = 58

* ideal thresholds from the references; at loose solver settings the taps
* themselves read several millivolts off
let fs = v(vrefp_source)[0] - v(vrefn_source)[0]
let lsb = fs/7
let threshold = vector(7)
let k = 0
while k lt 7
  let threshold[k] = (k - 3)*lsb
  let k = k + 1
end

* Per decision, y2 and dacx are read as the top plates are released, y1 and y2x
* just before the strobe, and the code as the logic takes it on lclk. Per
* comparator, the highest v decided low and the lowest v decided high are kept.
let highest_low = vector(7)*0 - 10
let lowest_high = vector(7)*0 + 10
let seen = vector(8)*0
let bits = vector(7)
let wrong_far = 0
let wrong = 0
let index = first
while index lt first + decisions
  let tedge = tfirst + index*period
  let trelease_from = tedge - period/2
  meas tran trelease when v(rstt_e)=$&vh fall=1 from=$&trelease_from
  meas tran tlclk when v(lclk)=$&vh rise=1 from=$&tedge
  let treset = trelease - 20n
  let tevaluate = tedge - 20n
  meas tran y1now find y1 at=$&tevaluate
  meas tran y2xnow find y2x at=$&tevaluate
  meas tran y2now find y2 at=$&treset
  meas tran dacxnow find dacx at=$&treset
  let vnow = y1now - y2now + 2*y2xnow - dacxnow
  meas tran b1 find v(q1) at=$&tlclk
  meas tran b2 find v(q2) at=$&tlclk
  meas tran b3 find v(q3) at=$&tlclk
  meas tran b4 find v(q4) at=$&tlclk
  meas tran b5 find v(q5) at=$&tlclk
  meas tran b6 find v(q6) at=$&tlclk
  meas tran b7 find v(q7) at=$&tlclk
  let bits[0] = b1
  let bits[1] = b2
  let bits[2] = b3
  let bits[3] = b4
  let bits[4] = b5
  let bits[5] = b6
  let bits[6] = b7
  let code = 0
  let expected = 0
  let distance = 10
  let k = 0
  while k lt 7
    if bits[k] gt vh
      let code = code + 1
      if vnow lt lowest_high[k]
        let lowest_high[k] = vnow
      end
    else
      if vnow gt highest_low[k]
        let highest_low[k] = vnow
      end
    end
    if vnow gt threshold[k]
      let expected = expected + 1
    end
    if abs(vnow - threshold[k]) lt distance
      let distance = abs(vnow - threshold[k])
    end
    let k = k + 1
  end
  let seen[code] = 1
  if code ne expected
    let wrong = wrong + 1
    if distance gt 0.1*lsb
      let wrong_far = wrong_far + 1
    end
  end
  let index = index + 1
end

* transition midway between the two, widened by any decision on the wrong side
let codes_seen = 0
let k = 0
while k lt 8
  let codes_seen = codes_seen + seen[k]
  let k = k + 1
end
let worst = 0
let k = 0
while k lt 7
  let number = k + 1
  if highest_low[k] lt -5 or lowest_high[k] gt 5
    echo "transition $&number not inside the ramp"
    let worst = 99
  else
    let middle = (highest_low[k] + lowest_high[k])/2
    let error = max(abs(middle - threshold[k]), max(highest_low[k] - threshold[k], threshold[k] - lowest_high[k]))/lsb
    if error gt worst
      let worst = error
    end
    let vt = 1000*middle
    echo "transition $&number at $&vt mV"
  end
  let k = k + 1
end
let worst_error_lsb = worst
print codes_seen worst_error_lsb wrong_far wrong
.endc

.end
