core start-up against the pump equivalent, and the shunt at its limit with vref absent
.include ../../build/corners/tt.spice
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/core.spice
* pump budget of the corner: 9.0 V and 16 kohm at 1.62 V, 10.0 V and 11 kohm at 1.8 V, 11.0 V and 7 kohm at 1.98 V
.param vpump={vdd*50/9} rpump={vdd < 1.8 ? 11e3 + (1.8 - vdd)*27.78e3 : 11e3 - (vdd - 1.8)*22.22e3}

vdd vdd 0 {vdd}
ven en 0 {vdd}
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

* enabling from the disabled state, pump connected by en, vref 0.5 us after en
ven_step en_step_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren_step en_step_source en_step 1k
vref_late vref_late_in 0 pwl(0 0 1u 0 1.1u 1.0)
rref_late vref_late_in vref_late 100
xcore_enable vdd 0 vref_late en_step open tap_enable vneg_enable core
vpump_enable pump_enable 0 {-vpump}
rpump_enable pump_enable pump_enable_out {rpump}
spump_enable pump_enable_out vneg_enable en_step 0 pump_switch
.model pump_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e12
cload_enable vneg_enable 0 2n
iload_enable 0 vneg_enable 100u

.control
set num_threads=1
op
let gate_absent = v(xcore_absent.xshunt.gate) - v(vneg_absent)
let shunt_vgs_absent = v(xcore_absent.xshunt.gate) - v(xcore_absent.xshunt.low)
print v(vneg_absent) gate_absent shunt_vgs_absent v(xcore_absent.ctl)
save v(vneg) v(tap) v(xcore.ctl) v(xcore.xshunt.gate) v(xcore.xshunt.low) v(xcore_absent.xshunt.gate) v(vneg_absent) v(vneg_enable) v(xcore_enable.xclamp.gate) v(xcore_enable.xclamp.main_gate)
tran 20n 80u
let gate = v(xcore.xshunt.gate) - v(vneg)
meas tran vneg_min min v(vneg)
meas tran vneg_final find v(vneg) at=80u
meas tran ctl_max max v(xcore.ctl) from=1u to=10u
meas tran gate_max max gate
meas tran tap_max max v(tap)
let settled = abs(v(vneg) - vneg_final) - 0.06
meas tran start_time when settled=0 fall=last
let clamp_release = v(xcore_enable.xclamp.main_gate) - v(vneg_enable)
meas tran clamp_at_1u find clamp_release at=1.01u
meas tran enable_at_2u find v(vneg_enable) at=2.51u
meas tran enable_final find v(vneg_enable) at=80u
.endc
.end
