maiwell nodes to save, with the core as extracted
.include maiwell_all.spice
.include ../../build/extracted/core.spice
xdut vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg maiwell
.end
