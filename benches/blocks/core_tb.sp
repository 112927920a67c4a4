core regulation and loop gain, pump as its Thevenin equivalent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/tapsw.spice
.include ../../spice/core.spice
.param vsupply=1.8
.param vpump=10.0
.param rpump=10k
.param load=0
.param tap_select=0
.temp 27

* supplies and inputs
vdd vdd 0 {vsupply}
vref_source vref_in 0 1.0
rref vref_in vref 100
ven en 0 {vsupply}
vopen open 0 0
vselect select 0 {tap_select*vsupply}

* regulation, core as a whole
xcore vdd 0 vref en open tap vneg core
vpump pump 0 {-vpump}
rpump pump vneg {rpump}
cload vneg 0 2n
iload 0 vneg {load}

* loop gain, the core's children with the loop broken at ctl
* the inductor carries the operating point and the capacitor injects the test signal
vdd_loop vdd_loop 0 {vsupply}
vref_loop vref_loop_in 0 1.0
rref_loop vref_loop_in vref_loop 100
xota vdd_loop 0 tap_loop 0 ctl_ota ota
xdivider vref_loop tap_loop vneg_loop 0 divider
xshunt vdd_loop 0 ctl_shunt open vneg_loop shunt
xclamp vdd_loop 0 en vneg_loop clamp
xtapsw vdd_loop 0 select tap_loop pad tapsw
cpad pad 0 5p
rpad pad 0 1g
lbreak ctl_ota ctl_shunt 1g
cinject ctl_shunt inject 1g
vinject inject 0 dc 0 ac 1
vpump_loop pump_loop 0 {-vpump}
rpump_loop pump_loop vneg_loop {rpump}
cload_loop vneg_loop 0 2n
iload_loop 0 vneg_loop {load}

.control
set num_threads=1
foreach current 0 100u
  alter iload dc=$current
  alter iload_loop dc=$current
  op
  echo "load $current"
  let supply = -i(vdd)
  let shunt_vgs = v(xcore.xshunt.gate) - v(xcore.xshunt.low)
  let shunt_vds = -v(xcore.xshunt.low)
  let driver_vds = v(xcore.xshunt.source) - v(xcore.xshunt.gate)
  let unit_voltage = v(vref) - v(xcore.xdivider.upper1)
  print v(vneg) v(tap) v(xcore.ctl) supply
  print shunt_vgs shunt_vds driver_vds unit_voltage
  ac dec 40 10 100meg
  let loop = -v(ctl_ota)/v(ctl_shunt)
  let magnitude = db(loop)
  let phase = 180*cph(loop)/pi
  meas ac ugf when magnitude=0 fall=1
  meas ac phase_ugf find phase when magnitude=0 fall=1
  let pm = 180 + phase_ugf
  print pm ugf
  destroy ac1
end

* tester on the tap, no load
alterparam tap_select=1
reset
alter iload dc=0
alter iload_loop dc=0
op
echo "tester on tap_pad"
print v(vneg_loop) v(pad) v(tap_loop)
ac dec 40 10 100meg
let loop = -v(ctl_ota)/v(ctl_shunt)
let magnitude = db(loop)
let phase = 180*cph(loop)/pi
meas ac ugf when magnitude=0 fall=1
meas ac phase_ugf find phase when magnitude=0 fall=1
let pm = 180 + phase_ugf
print pm ugf
.endc
.end
