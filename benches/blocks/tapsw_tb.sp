tap switch on resistance over the tap range and off leakage
.include ../../build/corners/tt.spice
.include ../../spice/tapsw.spice
.include ../../spice/divider.spice

vdd vdd 0 {vdd}
vselect_on select_on 0 {vdd}
vselect_off select_off 0 0

* on, 1 mV across the gate
xon vdd 0 select_on tap pad tapsw
vtap tap 0 0
epad pad_in 0 tap 0 1
vdrop pad_in pad -1m

* off, tap at its disabled level against a grounded pad
xoff vdd 0 select_off tap_off pad_off tapsw
vtap_off tap_off 0 0.86
vpad_off pad_off 0 0

* tester reading, loop open, vneg stepped by 0.5 V as in a load step of the tester procedure
vref_source vref_in 0 1.0
rref vref_in vref 100
vneg_step vneg_step 0 pwl(0 -3.0 1u -3.0 1.01u -3.5)
xdivider vref tap_step vneg_step 0 divider
xstep vdd 0 select_on tap_step pad_step tapsw
cpad pad_step 0 5p
rpad pad_step 0 1g

.control
set num_threads=1
dc vtap 0 0.8 0.05
let ron = 1m/abs(i(vdrop))
meas dc ron_max max ron
meas dc ron_at_0 find ron at=0
meas dc ron_at_08 find ron at=0.8
op
let leakage = abs(i(vpad_off))
print leakage
tran 2n 9u
meas tran pad_before find v(pad_step) at=1u
meas tran pad_step_end find v(pad_step) at=4.01u
meas tran pad_final find v(pad_step) at=9u
let pad_settled = pad_before + 0.99*(pad_final - pad_before)
meas tran settle_99 when v(pad_step)=pad_settled cross=1
let settle_time = settle_99 - 1.01u
let step_error = (pad_step_end - pad_final)/(pad_final - pad_before)
print settle_time step_error
.endc
.end
