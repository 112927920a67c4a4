shunt control range, transconductance, limit and test_open
.include ../../build/corners/tt.spice
.include ../../spice/shunt.spice

vdd vdd 0 {vdd}

* ctl swept, test_open low
vctl ctl 0 0.5
vtest_low test_low 0 0
vneg vneg 0 -6
xshunt vdd 0 ctl test_low vdd vneg shunt

* test_open high, ctl at ground
vneg_open vneg_open 0 -6
xopen vdd 0 0 vdd vdd vneg_open shunt

.control
set num_threads=1
dc vctl 0 1.98 0.002
let ish = i(vneg)
let gm = deriv(ish)
meas dc ctl20 when ish=20u
meas dc ctl100 when ish=100u
meas dc ctl300 when ish=300u
meas dc ctl800 when ish=800u
meas dc gm100 find gm when ish=100u
meas dc gm300 find gm when ish=300u
meas dc gm800 find gm when ish=800u
let gate_drive = v(xshunt.gate) - v(vneg)
meas dc gate_limit_6v find gate_drive at=0
meas dc ish_limit_6v find ish at=0

* review case, driver at its limit with vneg at -0.7 V
alter vneg -0.7
dc vctl 0 0.01 0.01
let ish = i(vneg)
let gate_drive = v(xshunt.gate) - v(vneg)
meas dc gate_limit_07v find gate_drive at=0
meas dc ish_limit_07v find ish at=0
let ish_open = i(vneg_open)
let gate_open = v(xopen.gate) - v(vneg_open)
meas dc open_current find ish_open at=0
meas dc open_gate find gate_open at=0
.endc
.end
