.subckt maiwell vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg

xclkdrv vdd vss ck1 ck2 en pa pb qa qb clkdrv
xpump vdd vss en pa pb qa qb vneg pump
xcore vdd vss vref en test_open tap vneg core
xtapsw vdd vss test_tap tap tap_pad tapsw

* wire
cwire_pa pa vss 40f
cwire_pb pb vss 40f
cwire_qa qa vss 20f
cwire_qb qb vss 20f
cwire_vneg vneg vss 50f
cwire_tap tap vss 10f
.ends
