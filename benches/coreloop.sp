maiwell coreloop: the core alone, the pump as its budgeted Thevenin source, at 0 and 100 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/ota.spice
.include ../spice/divider.spice
.include ../spice/shunt.spice
.include ../spice/clamp.spice
.param vdd=1.8 pump_vth=10.0 pump_rout=11e3

vvdd vdd 0 {vdd}
vref_source vref_source 0 1.0
rref vref_source vref 100
ven en 0 {vdd}
vtest_open test_open 0 0
vpump pump 0 {-pump_vth}
rpump pump vneg {pump_rout}
csensor vneg 0 2n
iload 0 vneg 0
xdut vdd 0 vref en test_open tap vneg core

.nodeset v(vneg)=-6.0 v(tap)=0

.control
set num_threads=1
op
let vout = v(vneg)
echo "vout = $&vout"
alter iload dc=100u
op
let vout = v(vneg)
echo "vout = $&vout"
.endc
.end
