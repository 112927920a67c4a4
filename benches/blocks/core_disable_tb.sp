core disabling from regulation, clamp lift against the pump ladder, 100 uA forced each way, then enabling again
.include ../../build/corners/tt.spice
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/core.spice
* pump budget of the corner: 9.0 V and 16 kohm at 1.62 V, 10.0 V and 11 kohm at 1.8 V, 11.0 V and 7 kohm at 1.98 V
.param vpump={vdd*50/9} rpump={vdd < 1.8 ? 11e3 + (1.8 - vdd)*27.78e3 : 11e3 - (vdd - 1.8)*22.22e3}
.options method=gear

vdd vdd 0 {vdd}
vref_source vref_in 0 1.0
rref vref_in vref 100
ven en_source 0 pwl(0 {vdd} 0.4u {vdd} 0.41u 0 6u 0 6.01u {vdd})
ren en_source en 1k
vopen open 0 0
xcore vdd 0 vref en open tap vneg core
cload vneg 0 2n
iload 0 vneg pwl(0 0 3.5u 0 3.51u 100u 4.5u 100u 4.51u -100u 5.5u -100u 5.51u 0)

* pump as its equivalent while enabled
vpump pump 0 {-vpump}
rpump pump pump_out {rpump}
spump pump_out vneg en 0 enabled

* pump ladder, 3 Mohm while enabled and 300 kohm while disabled, 6 pF on every inner node
* the ladder switches are closed while en is high, so their ron is the enabled segment and roff the disabled one
sladder1 0 l1 en 0 disabled
sladder2 l1 l2 en 0 disabled
sladder3 l2 l3 en 0 disabled
sladder4 l3 l4 en 0 disabled
sladder5 l4 l5 en 0 disabled
sladder6 l5 vneg en 0 disabled
cl1 l1 0 6p
cl2 l2 0 6p
cl3 l3 0 6p
cl4 l4 0 6p
cl5 l5 0 6p
.model enabled sw vt={vdd/2} vh=0.05 ron=1 roff=1e12
.model disabled sw vt={vdd/2} vh=0.05 ron=500k roff=50k

.control
set num_threads=1
tran 2n 9u
write core_disable_tb.raw
meas tran vneg_start find v(vneg) at=0.4u
let moved = vneg_start*0.95
let level = vneg_start*exp(-1)
meas tran lift_begins when v(vneg)=moved cross=1
meas tran lifted when v(vneg)=level cross=1
meas tran near_ground when v(vneg)=-0.02 cross=1
let lift_delay = lift_begins - 0.41u
let lift_time_constant = lifted - lift_begins
let settle_time = near_ground - 0.41u
print lift_delay lift_time_constant settle_time
let clamp_vgs = v(xcore.xclamp.gate) - v(vneg)
let shunt_vgs = v(xcore.xshunt.gate) - v(xcore.xshunt.low)
meas tran clamp_vgs_max max clamp_vgs
meas tran shunt_vgs_max max shunt_vgs
meas tran shunt_vgs_end find shunt_vgs at=3.4u
meas tran vneg_at_3u find v(vneg) at=3.41u
meas tran vout_dis_in avg v(vneg) from=4.2u to=4.5u
meas tran vout_dis_out avg v(vneg) from=5.2u to=5.5u
let gap1 = -v(l1)
let gap2 = v(l1) - v(l2)
let gap3 = v(l2) - v(l3)
let gap4 = v(l3) - v(l4)
let gap5 = v(l4) - v(l5)
let gap6 = v(l5) - v(vneg)
meas tran gap1_min min gap1 to=6u
meas tran gap2_min min gap2 to=6u
meas tran gap3_min min gap3 to=6u
meas tran gap4_min min gap4 to=6u
meas tran gap5_min min gap5 to=6u
meas tran gap6_min min gap6 to=6u
meas tran gap6_max max gap6 to=6u
let main_clamp_vgs = v(xcore.xclamp.main_gate) - v(vneg)
meas tran main_clamp_released find main_clamp_vgs at=6.5u
meas tran vneg_enabled find v(vneg) at=9u
.endc
.end
