core start-up against the pump equivalent, and the shunt at its limit with vref absent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/core.spice
.param vsupply=1.8
.param vpump=10.0
.param rpump=10k
.temp 27

vdd vdd 0 {vsupply}
ven en 0 {vsupply}
vopen open 0 0

* start-up, pump switched on at 0, vref 0.5 us later
vref_source vref_in 0 pwl 0 0 0.5u 0 0.6u 1.0
rref vref_in vref 100
xcore vdd 0 vref en open tap vneg core
vpump pump 0 pwl 0 0 10n {-vpump}
rpump pump vneg {rpump}
cload vneg 0 2n
iload 0 vneg 100u

* vref held at ground, ota saturated, shunt at its driver limit
vref_absent vref_absent 0 0
xcore_absent vdd 0 vref_absent en open tap_absent vneg_absent core
vpump_absent pump_absent 0 {-vpump}
rpump_absent pump_absent vneg_absent {rpump}

.control
set num_threads=1
op
let gate_absent = v(xcore_absent.xshunt.gate) - v(vneg_absent)
let shunt_vgs_absent = v(xcore_absent.xshunt.gate) - v(xcore_absent.xshunt.low)
print v(vneg_absent) gate_absent shunt_vgs_absent v(xcore_absent.ctl)
save v(vneg) v(tap) v(xcore.ctl) v(xcore.xshunt.gate) v(xcore.xshunt.low) v(xcore_absent.xshunt.gate) v(vneg_absent)
tran 20n 80u
let gate = v(xcore.xshunt.gate) - v(vneg)
meas tran vneg_min min v(vneg)
meas tran vneg_final find v(vneg) at=80u
meas tran ctl_max max v(xcore.ctl) from=1u to=10u
meas tran gate_max max gate
meas tran tap_max max v(tap)
let settled = abs(v(vneg) - vneg_final) - 0.06
meas tran start_time when settled=0 fall=last
.endc
.end
