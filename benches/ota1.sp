ota1 loop gain in the first integrator, both phases

.include ../build/bias.spice
.include ../build/ota1.spice

* supply, references and static phases
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 1
Vmeta vdd vdda 0
Vmetb vdd vddb 0
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 400k
Vvcmi vcmi_src 0 0.671
Rvcmi vcmi_src vcmi 400k
Vhigh hi_src 0 {vdd}
Rhigh hi_src hi 1k
Rlow lo 0 1k

Xbias ib1e ib1o ib2e ib2o ibqe ibqo ibd vdd 0 bias
Xl3 ib2e ib2e vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 ib2o ib2o vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5 ibqe ibqe vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl6 ibqo ibqo vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl7 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw1 ib1e 0 10f
cw2 ib1o 0 10f

* phase b: integrating, ci in feedback, cs and nine dac units at the input
Xb xbp xbn obp obn vcm ib1e lo hi hi lo vddb 0 ota1
Xcib1 fbp obn sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1
Xcib2 fbn obp sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1
Xcsb1 fbp 0 sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 MF=1
Xcsb2 fbn 0 sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 MF=1
Xclb1 obp 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
Xclb2 obn 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
Rfb1 fbp obn 10T
Rfb2 fbn obp 10T
Rgb1 fbp vcmi 1T
Rgb2 fbn vcmi 1T
Vib1 xbp fbp dc 0 ac 1
Vib2 xbn fbn dc 0 ac -1
Iib1 0 xbp dc 0 ac 0
Iib2 0 xbn dc 0 ac 0

* phase a: hold, ci alone
Xa xap xan oap oan vcm ib1o hi lo lo hi vdda 0 ota1
Xcia1 fap oan sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1
Xcia2 fan oap sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1
Xcla1 oap 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
Xcla2 oan 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
Rfa1 fap oan 10T
Rfa2 fan oap 10T
Rga1 fap vcmi 1T
Rga2 fan vcmi 1T
Via1 xap fap dc 0 ac 1
Via2 xan fan dc 0 ac -1
Iia1 0 xap dc 0 ac 0
Iia2 0 xan dc 0 ac 0

* sc cmfb steady state for the operating point
* The sense capacitors carry no dc, so their settled charge (output common mode
* minus cmfb equal to vcm minus the bias diode voltage) is applied through an
* inductor that is open at every frequency of the sweep.
Bcmb cmb 0 v = (v(obp) + v(obn)) / 2 - v(vcm) + v(ib1e)
Lcmb cmb xb.cmfb 1e15
Bcma cma 0 v = (v(oap) + v(oan)) / 2 - v(vcm) + v(ib1o)
Lcma cma xa.cmfb 1e15

* common-mode loop break
* A voltage in series with the gate feed resistor equals a current of v/R across
* it, so the loop is broken there without a cut. R is read from a replica.
Icvb xb.cmfb xb.cmg dc 0 ac 0
Icib 0 xb.cmfb dc 0 ac 0
Icva xa.cmfb xa.cmg dc 0 ac 0
Icia 0 xa.cmfb dc 0 ac 0
Xrref rr1 rr2 0 sky130_fd_pr__res_high_po W=0.35 L=20 mult=1
Vrr1 rr1 0 1.0
Vrr2 rr2 0 0.9

* start the solver on the balanced branch
.nodeset v(obp)=0.9 v(obn)=0.9 v(oap)=0.9 v(oan)=0.9 v(xb.ap)=0.45 v(xb.an)=0.45 v(xa.ap)=0.45 v(xa.an)=0.45

* open switch junctions and wiring at the summing nodes, wire estimate
cwb1 fbp 0 10f
cwb2 fbn 0 10f
cwa1 fap 0 10f
cwa2 fan 0 10f

.control
set num_threads=1
op
let rinv = abs(i(vrr1)) / 0.1
set rinv = "$&rinv"

let supply_na = i(vmetb) * 1e9
let out_cm = (v(obp) + v(obn)) / 2
let tail_vsd = v(vddb) - v(xb.tail)
print supply_na out_cm tail_vsd

* differential, voltage then current injection
ac dec 20 1 100meg
alter iib1 acmag = 1
alter iib2 acmag = -1
alter iia1 acmag = 1
alter iia2 acmag = -1
alter vib1 acmag = 0
alter vib2 acmag = 0
alter via1 acmag = 0
alter via2 acmag = 0
ac dec 20 1 100meg

* common mode, across the gate feed resistor then into the sense node
alter iib1 acmag = 0
alter iib2 acmag = 0
alter iia1 acmag = 0
alter iia2 acmag = 0
alter icvb acmag = $rinv
alter icva acmag = $rinv
ac dec 20 1 100meg
alter icvb acmag = 0
alter icva acmag = 0
alter icib acmag = 1
alter icia acmag = 1
ac dec 20 1 100meg

* loop gain by double injection, p side of each symmetric excitation
let tb = -1/(1 - 1/(2*(ac1.i(vib1)*ac2.v(xbp) - ac1.v(xbp)*ac2.i(vib1)) + ac1.v(xbp) + ac2.i(vib1)))
let ta = -1/(1 - 1/(2*(ac1.i(via1)*ac2.v(xap) - ac1.v(xap)*ac2.i(via1)) + ac1.v(xap) + ac2.i(via1)))
let vxb3 = ac3.v(xb.cmfb) + 1
let ivb3 = -(vxb3 - ac3.v(xb.cmg)) * $rinv
let vxb4 = ac4.v(xb.cmfb)
let ivb4 = 1 - (ac4.v(xb.cmfb) - ac4.v(xb.cmg)) * $rinv
let tcb = -1/(1 - 1/(2*(ivb3*vxb4 - vxb3*ivb4) + vxb3 + ivb4))
let vxa3 = ac3.v(xa.cmfb) + 1
let iva3 = -(vxa3 - ac3.v(xa.cmg)) * $rinv
let vxa4 = ac4.v(xa.cmfb)
let iva4 = 1 - (ac4.v(xa.cmfb) - ac4.v(xa.cmg)) * $rinv
let tca = -1/(1 - 1/(2*(iva3*vxa4 - vxa3*iva4) + vxa3 + iva4))
let gb = db((ac1.v(obp) - ac1.v(obn))/(ac1.v(xbp) - ac1.v(xbn)))
let ga = db((ac1.v(oap) - ac1.v(oan))/(ac1.v(xap) - ac1.v(xan)))
let tb_db = db(tb)
let ta_db = db(ta)
let tcb_db = db(tcb)
let tca_db = db(tca)
let tb_ph = 180 + ph(tb) * 180 / pi
let ta_ph = 180 + ph(ta) * 180 / pi
let tcb_ph = 180 + ph(tcb) * 180 / pi
let tca_ph = 180 + ph(tca) * 180 / pi
meas ac gain_b_db find gb at=1
meas ac gain_a_db find ga at=1
meas ac fu_b when tb_db=0 fall=1
meas ac fu_a when ta_db=0 fall=1
meas ac fu_cm_b when tcb_db=0 fall=1
meas ac fu_cm_a when tca_db=0 fall=1
meas ac pm_b_deg find tb_ph at=fu_b
meas ac pm_a_deg find ta_ph at=fu_a
meas ac cm_pm_b_deg find tcb_ph at=fu_cm_b
meas ac cm_pm_a_deg find tca_ph at=fu_cm_a

* principal phase, so a margin above 180 degrees is a negative one
if pm_b_deg > 180
  let pm_b_deg = pm_b_deg - 360
end
if pm_a_deg > 180
  let pm_a_deg = pm_a_deg - 360
end
if cm_pm_b_deg > 180
  let cm_pm_b_deg = cm_pm_b_deg - 360
end
if cm_pm_a_deg > 180
  let cm_pm_a_deg = cm_pm_a_deg - 360
end

* each figure is the lower phase
let gain_db = min(gain_b_db, gain_a_db)
let pm_deg = min(pm_b_deg, pm_a_deg)
let cm_pm_deg = min(cm_pm_b_deg, cm_pm_a_deg)
print gain_db pm_deg cm_pm_deg

* loop gain of both phases for the datasheet plot
wrdata loop_gain.txt tb_db tb_ph ta_db ta_ph
.endc

.end
