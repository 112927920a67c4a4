maiwell enable: every node at ground, en rises, vref arrives 0.5 us later; then again with vref held off for the whole run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/maiwell_all.spice
.include include/fixture.spice
.include ../build/maiwell.save
.include ../build/pump_ground.ic
.param vdd=1.8 csensor=2n vref_delay=0.5u

ven en_source 0 pwl(0 0 20n 0 21n {vdd})
vtest_open test_open_source 0 0
vtest_tap test_tap_source 0 0
vref vref_source 0 pwl(0 0 {vref_delay} 0 {vref_delay + 10n} 1.0)
iload 0 vneg 100u

.meas tran ota_ctl_max max v(xdut.xcore.ctl) from=50n to=0.5u
.meas tran enable_vneg_min min v(vneg) from=0 to=2u

.control
set num_threads=1
tran 0.1n 2u
write enable.raw
alterparam vref_delay=3u
reset
tran 0.1n 3u
meas tran vneg_vref_absent min v(vneg) from=2.5u to=3u
write enable_late.raw
.endc
.end
