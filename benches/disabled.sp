maiwell disabled: from regulation en falls, then 100 uA forced each way
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/maiwell_all.spice
.include include/fixture.spice
.include ../build/maiwell.save
.param vdd=1.8 csensor=2n

ven en_source 0 pwl(0 {vdd} 0.4u {vdd} 0.41u 0)
vtest_open test_open_source 0 0
vtest_tap test_tap_source 0 0
vref vref_source 0 1.0
iload 0 vneg pwl(0 0 3.5u 0 3.51u 100u 4.5u 100u 4.51u -100u)
.ic v(vneg)=-6.0
.include ../build/pump_start.ic

.meas tran vout_dis avg v(vneg) from=4.2u to=4.5u
.meas tran vout_dis avg v(vneg) from=5.2u to=5.5u
.meas tran vout_min min v(vneg) from=0 to=5.5u

.control
set num_threads=1
tran 0.1n 5.5u
write disabled.raw
.endc
.end
