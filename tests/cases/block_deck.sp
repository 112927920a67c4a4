block deck for the corner runner tests
.include ../../build/corners/tt.spice
.include ../../spice/tapsw.spice
vdd vdd 0 {vdd}
.control
set num_threads=1
op
.endc
.end
