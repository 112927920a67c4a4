maiwell nodes to save
.include maiwell_all.spice
xdut vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg maiwell
.end
