clkdrv block testbench

* corner header from signoff's corner set; swap for ss_cold.spice or ff_hot.spice
.include ../../build/corners/tt.spice
.include ../../spice/clkdrv.spice
.options method=gear

* supply, clocks and enable
vsupply vdd 0 {vdd}
vck1 ck1_source 0 pulse(0 {vdd} 0.3n 100p 100p 2.4n 5n)
vck2 ck2_source 0 pulse({vdd} 0 0.3n 100p 100p 2.4n 5n)
rck1 ck1_source ck1 200
rck2 ck2_source ck2 200
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd} 163n {vdd} 163.1n 0)
ren en_source en 200

x1 vdd 0 ck1 ck2 en pa pb qa qb clkdrv

* pump load: stage capacitors held by the switches, bottom plate and wire
vfar far 0 0.9
cpa_stage pa far 18p
cpa_plate pa 0 1.5p
cpa_wire pa 0 40f
cpb_stage pb far 18p
cpb_plate pb 0 1.5p
cpb_wire pb 0 40f
cqa_stage qa far 1.2p
cqa_wire qa 0 20f
cqb_stage qb far 1.2p
cqb_wire qb 0 20f

* rest levels while disabled and after en falls at 163 ns
.meas tran rest_pa find v(pa) at=19n
.meas tran rest_pb find v(pb) at=19n
.meas tran off_pa find v(pa) at=175n
.meas tran off_pb find v(pb) at=175n
.meas tran off_qa_max max v(qa) from=163.5n to=180n
.meas tran off_qb_max max v(qb) from=163.5n to=180n
.meas tran idd avg i(vsupply) from=100n to=140n

.control
set num_threads=1
tran 0.1n 180n
rusage trantime
let low = 0.1 * v(vdd)[0]
let half = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* settled period from the a edges
meas tran pa_r10 when v(pa)=$&low rise=1 td=100n
meas tran pa_r50 when v(pa)=$&half rise=1 td=100n
meas tran pa_r90 when v(pa)=$&high rise=1 td=100n
meas tran qa_r50 when v(qa)=$&half rise=1 td=$&pa_r10
meas tran qa_f50 when v(qa)=$&half fall=1 td=$&qa_r50
meas tran pa_f90 when v(pa)=$&high fall=1 td=$&pa_r90
meas tran pa_f10 when v(pa)=$&low fall=1 td=$&pa_f90
let before = pa_r10 - 3n
meas tran pb_f50 when v(pb)=$&half fall=1 td=$&before
let pa_rise = pa_r90 - pa_r10
let pa_fall = pa_f10 - pa_f90
let qa_width = qa_f50 - qa_r50
let qa_lead = qa_r50 - pa_r90
let qa_lag = pa_f90 - qa_f50
let dead = pa_r50 - pb_f50
print pa_rise pa_fall qa_width qa_lead qa_lag dead
write clkdrv_tb.raw
.endc

.end
