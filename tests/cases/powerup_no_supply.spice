* the shared fixture with its supply line left out
vvss vss 0 0
vck1 ck1_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rck1 ck1_source ck1 200
vck2 ck2_source 0 pulse({vdd} 0 0 100p 100p 2.4n 5n)
rck2 ck2_source ck2 200
rref vref_source vref 100
ren en_source en 1k
rtest_open test_open_source test_open 1k
rtest_tap test_tap_source test_tap 1k
ctester tap_pad 0 5p
rtester tap_pad 0 1g
csensor vneg 0 {csensor}
xdut vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg maiwell
