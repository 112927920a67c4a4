maiwell disabled: from regulation en falls, then 100 uA forced each way
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/maiwell_all.spice
.include include/fixture.spice
.include ../build/maiwell.save
.param vdd=1.8 csensor=2n

ven en_source 0 pwl(0 {vdd} 0.3u {vdd} 0.31u 0)
vtest_open test_open_source 0 0
vtest_tap test_tap_source 0 0
vref vref_source 0 1.0
iload 0 vneg pwl(0 0 3.9u 0 3.91u 100u 4.4u 100u 4.41u -100u)
.ic v(vneg)=-6.0
.include ../build/pump_start.ic

.meas tran vout_dis avg v(vneg) from=4.2u to=4.4u
.meas tran vout_dis avg v(vneg) from=4.7u to=4.9u
.meas tran vout_min min v(vneg) from=0 to=4.9u

* the step limit is 1 ns in place of the 0.1 ns that tstep implies, since once the clocks stop no edge needs it
.control
set num_threads=1
tran 0.1n 4.9u 0 1n
write disabled.raw
.endc
.end
