clamp on resistance, disabled output with 100 uA forced, and gate drive in each state
.include ../../build/corners/tt.spice
.include ../../spice/clamp.spice

vdd vdd 0 {vdd}
ven_low en_low 0 0
ven_high en_high 0 {vdd}

* disabled, 100 uA forced into vneg and out of it
xsource vdd 0 en_low out_source clamp
iforce_in 0 out_source 100u
xsink vdd 0 en_low out_sink clamp
iforce_out out_sink 0 100u

* enabled, clamp off at -6 V
xoff vdd 0 en_high vneg_off clamp
vneg_off vneg_off 0 -6

* release of 2 nF from -6 V, the bench switch standing in for the stopped pump
xrelease vdd 0 en_step vneg_release clamp
ven_step en_step_in 0 pwl 0 {vdd} 100n {vdd} 101n 0
ren en_step_in en_step 200
cload vneg_release 0 2n
vpump pump 0 -6
spump pump vneg_release en_step 0 pump_switch
.model pump_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
op
let ron = (v(out_source) - v(out_sink))/200u
print v(out_source) v(out_sink) ron
let gate_off = v(xoff.gate) - v(vneg_off)
let leakage = -i(vneg_off)
print gate_off leakage
tran 2n 4u
let gate_release = v(xrelease.gate) - v(vneg_release)
meas tran gate_max max gate_release
meas tran vneg_start find v(vneg_release) at=99n
meas tran settle when v(vneg_release)=-0.02 cross=1
meas tran vneg_final find v(vneg_release) at=4u
meas tran gate_final find gate_release at=4u
.endc
.end
