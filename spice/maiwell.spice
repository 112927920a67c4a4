.subckt maiwell vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg

xclkdrv vdd vss ck1 ck2 en pa pb qa qb clkdrv
xpump vdd vss en pa pb qa qb vneg pump
xcore vdd vss vref en test_open tap vneg core
xtapsw vdd vss test_tap tap tap_pad tapsw

* core p-wells to their deep n-wells
* the extraction draws no well diode, so the token junctions of the shunt and clamp wells stand here for the forward-bias check
xwell_shunt vneg vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3
xwell_clamp vneg vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3

* wire
cwire_pa pa vss 40f
cwire_pb pb vss 40f
cwire_qa qa vss 20f
cwire_qb qb vss 20f
cwire_vneg vneg vss 50f
cwire_tap tap vss 10f
.ends
