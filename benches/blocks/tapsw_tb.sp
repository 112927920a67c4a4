tap switch on resistance over the tap range and off leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/tapsw.spice
.param vsupply=1.8
.temp 27

vdd vdd 0 {vsupply}
vselect_on select_on 0 {vsupply}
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
.endc
.end
