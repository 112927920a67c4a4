clkdrv block bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/clkdrv.spice
.param supply=1.8
.temp 27
.options method=gear reltol=1e-4

* supply and clocks
Vdd vdd 0 {supply}
Vck1 ck1_source 0 PULSE(0 {supply} 0.3n 100p 100p 2.4n 5n)
Vck2 ck2_source 0 PULSE({supply} 0 0.3n 100p 100p 2.4n 5n)
Rck1 ck1_source ck1 200
Rck2 ck2_source ck2 200
Ven en_source 0 PWL(0 0 10n 0 10.1n {supply} 70n {supply} 70.1n 0)
Ren en_source en 200

X1 vdd 0 ck1 ck2 en pa pb qa qb clkdrv

* pumping capacitors and their wiring
XCA1 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCA2 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCA3 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCA4 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCA5 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCA6 0 pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB1 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB2 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB3 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB4 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB5 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCB6 0 pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* wire
Cpa pa 0 0.72p
Cpb pb 0 0.72p

* boost capacitors and their wiring
XCQA1 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQA2 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQA3 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQA4 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQA5 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQA6 0 qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB1 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB2 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB3 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB4 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB5 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCQB6 0 qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* wire
Cqa qa 0 0.12p
Cqb qb 0 0.12p

.tran 50p 80n

* rest levels while disabled, clocks running
.meas tran rest_pa find v(pa) at=9n
.meas tran rest_pb find v(pb) at=9n
.meas tran rest_qa find v(qa) at=9n
.meas tran rest_qb find v(qb) at=9n
.meas tran rest_pa_off find v(pa) at=79n
.meas tran rest_pb_off find v(pb) at=79n
.meas tran rest_qa_off find v(qa) at=79n
.meas tran rest_qb_off find v(qb) at=79n

* first departure from rest after en rises
.meas tran release_pa trig v(en) val={supply/2} rise=1 targ v(pa) val={0.9*supply} fall=1
.meas tran release_pb trig v(en) val={supply/2} rise=1 targ v(pb) val={0.9*supply} fall=1
.meas tran release_qa trig v(en) val={supply/2} rise=1 targ v(qa) val={0.1*supply} rise=1
.meas tran release_qb trig v(en) val={supply/2} rise=1 targ v(qb) val={0.1*supply} rise=1

* back at rest 2.4 ns after en falls
.meas tran settle_pa find v(pa) at=72.5n
.meas tran settle_pb find v(pb) at=72.5n
.meas tran settle_qa find v(qa) at=72.5n
.meas tran settle_qb find v(qb) at=72.5n

* supply current over four settled periods
.meas tran idd avg i(Vdd) from=45n to=65n

.control
set num_threads=1
run
let supply = v(vdd)[0]
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* settled period, a edges first, then b
meas tran pa_r10 when v(pa)=$&low rise=1 td=50n
meas tran pa_r50 when v(pa)=$&half rise=1 td=$&pa_r10
meas tran pa_r90 when v(pa)=$&high rise=1 td=$&pa_r10
meas tran qa_r50 when v(qa)=$&half rise=1 td=$&pa_r10
meas tran qa_f50 when v(qa)=$&half fall=1 td=$&qa_r50
meas tran pa_f90 when v(pa)=$&high fall=1 td=$&pa_r90
meas tran pa_f50 when v(pa)=$&half fall=1 td=$&pa_f90
meas tran pa_f10 when v(pa)=$&low fall=1 td=$&pa_f90
let before = pa_r10 - 1n
meas tran pb_f50b when v(pb)=$&half fall=1 td=$&before
meas tran pb_r50b when v(pb)=$&half rise=1 td=$&pa_f90
let pa_rise = pa_r90 - pa_r10
let pa_fall = pa_f10 - pa_f90
let qa_lead = qa_r50 - pa_r90
let qa_lag = pa_f90 - qa_f50
let qa_width = qa_f50 - qa_r50
let pa_dead_before = pa_r50 - pb_f50b
let pa_dead_after = pb_r50b - pa_f50
print pa_rise pa_fall qa_lead qa_lag qa_width pa_dead_before pa_dead_after

meas tran pb_r10 when v(pb)=$&low rise=1 td=$&pa_f90
meas tran pb_r50 when v(pb)=$&half rise=1 td=$&pb_r10
meas tran pb_r90 when v(pb)=$&high rise=1 td=$&pb_r10
meas tran qb_r50 when v(qb)=$&half rise=1 td=$&pb_r10
meas tran qb_f50 when v(qb)=$&half fall=1 td=$&qb_r50
meas tran pb_f90 when v(pb)=$&high fall=1 td=$&pb_r90
meas tran pb_f50 when v(pb)=$&half fall=1 td=$&pb_f90
meas tran pb_f10 when v(pb)=$&low fall=1 td=$&pb_f90
let before = pb_r10 - 1n
meas tran pa_f50b when v(pa)=$&half fall=1 td=$&before
meas tran pa_r50b when v(pa)=$&half rise=1 td=$&pb_f90
let pb_rise = pb_r90 - pb_r10
let pb_fall = pb_f10 - pb_f90
let qb_lead = qb_r50 - pb_r90
let qb_lag = pb_f90 - qb_f50
let qb_width = qb_f50 - qb_r50
let pb_dead_before = pb_r50 - pa_f50b
let pb_dead_after = pa_r50b - pb_f50
print pb_rise pb_fall qb_lead qb_lag qb_width pb_dead_before pb_dead_after

wrdata clkdrv_wave.txt v(en) v(pa) v(pb) v(qa) v(qb) i(Vdd)
.endc

.end
