divider tap, current and unit voltage against vneg
.include ../../build/corners/tt.spice
.include ../../spice/divider.spice

vref_source vref_in 0 1.0
rref vref_in vref 100
vneg vneg 0 -6
xdivider vref tap vneg 0 divider
ctap_load tap 0 1.5p

.control
set num_threads=1
dc vneg -6.1 -5.9 1m
meas dc vneg_at_zero when v(tap)=0
op
let current = i(vneg)
let unit_voltage = v(xdivider.lower11) - v(vneg)
print v(tap) current unit_voltage
.endc
.end
