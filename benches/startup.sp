bias reference start-up from a supply ramp

.include ../build/bias.spice

* supply ramp through its source resistance
Vsupply vsup 0 pwl(0 0 10u {vdd})
Rsupply vsup vdd 10

Xbias ib1e ib1o ib2e ib2o ibqe ibqo ibd vdd 0 bias

* consumer diodes, with ammeters in the quantizer and ota1 feeds
Xl1 ld1e ld1e vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 ib1o ib1o vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3 ib2e ib2e vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 ib2o ib2o vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5 ldqe ldqe vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl6 ibqo ibqo vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl7 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vq ldqe ibqe 0
V1 ld1e ib1e 0

* long feeds to the consumers, wire estimate
cw1 ib1e 0 10f
cw2 ib1o 0 10f
cw3 ib2e 0 10f
cw4 ib2o 0 10f
cw5 ibqe 0 10f
cw6 ibqo 0 10f
cw7 ibd 0 10f

.tran 0.1u 200u 0 0.2u uic

.control
set num_threads=1
run
let iq = i(vq)
let iota = i(v1)
let idd = -i(vsupply)
meas tran iq_final find iq at=199u
let target = 0.95 * iq_final
meas tran t95 when iq=target rise=1
meas tran i1_final find iota at=199u
meas tran idd_final find idd at=199u
let time_us = t95 * 1e6
let ibq_na = iq_final * 1e9
let ib1_na = i1_final * 1e9
let supply_na = idd_final * 1e9
print time_us ibq_na ib1_na supply_na
.endc

.end
