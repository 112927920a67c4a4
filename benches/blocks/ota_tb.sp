ota offset, gain, supply current and windup clamp, loaded by the shunt
.include ../../build/corners/tt.spice
.include ../../spice/ota.spice
.include ../../spice/shunt.spice
.param target={vdd-1.1}

* supplies
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vneg vneg 0 -6
vopen open 0 0

* servo holds out at the target, so inp reads the input offset
xota vdd_ota 0 inp 0 out ota
xshunt vdd 0 out open vdd vneg shunt
vtarget target 0 {target}
eservo inp_servo 0 target out 1000
vin inp_servo inp 0

* open loop for gain and the clamp levels
xota_open vdd_ota 0 inp_open 0 out_open ota
xshunt_open vdd 0 out_open open vdd vneg_open shunt
vneg_open vneg_open 0 -6
vin_open inp_open 0 0

.control
set num_threads=1
op
let offset = v(inp)
let supply = -i(vdd_ota)/2
print offset supply v(out)
dc vin_open -3m 3m 10u
let gain = deriv(v(out_open))
let target = v(target)
meas dc gain_peak max gain
meas dc vin_target when v(out_open)=target
meas dc out_high find v(out_open) at=3m
meas dc out_low find v(out_open) at=-3m
dc vin_open 0.3 0.3 0.1
print v(out_open) i(vneg_open) v(xshunt_open.gate)-v(vneg_open)
let clamp_margin = v(vdd) - v(out_open)
print clamp_margin
.endc
.end
