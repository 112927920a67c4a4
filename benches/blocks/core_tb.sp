core regulation and loop gain, pump as its Thevenin equivalent
.include ../../build/corners/tt.spice
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/tapsw.spice
.include ../../spice/core.spice
* pump budget of the corner: 9.0 V and 16 kohm at 1.62 V, 10.0 V and 11 kohm at 1.8 V, 11.0 V and 7 kohm at 1.98 V
.param vpump={vdd*50/9} rpump={vdd < 1.8 ? 11e3 + (1.8 - vdd)*27.78e3 : 11e3 - (vdd - 1.8)*22.22e3}
.param load=0
.param tap_select=0
.options method=gear

* supplies and inputs
vdd vdd 0 {vdd}
vref_source vref_in 0 1.0
rref vref_in vref 100
ven en 0 {vdd}
vopen open 0 0
vselect select 0 {tap_select*vdd}

* regulation, core as a whole
xcore vdd 0 vref en open tap vneg core
vpump pump 0 {-vpump}
rpump pump vneg {rpump}
cload vneg 0 2n
iload 0 vneg {load}

* loop gain, the core's children with a double-injection probe between ctl and the shunt
* the voltage run drives vprobe and the current run iprobe
vref_loop_source vref_loop_in 0 1.0
rref_loop vref_loop_in vref_loop 100
xota vdd 0 tap_loop 0 ctl ota
xdivider vref_loop tap_loop vneg_loop 0 divider
xshunt vdd 0 ctl_return open en vneg_loop shunt
xclamp vdd 0 en vneg_loop clamp
xtapsw vdd 0 select tap_loop pad tapsw
vprobe ctl_return ctl dc 0 ac 1
iprobe 0 ctl_return dc 0 ac 0
cpad pad 0 5p
rpad pad 0 1g
vpump_loop pump_loop 0 {-vpump}
rpump_loop pump_loop vneg_loop {rpump}
cload_loop vneg_loop 0 2n
iload_loop 0 vneg_loop {load}

.control
set num_threads=1
foreach select 0 1
  alterparam tap_select=$select
  reset
  foreach current 0 100u
    alter iload dc=$current
    alter iload_loop dc=$current
    op
    echo "tester $select load $current"
    let shunt_vgs = v(xcore.xshunt.gate) - v(xcore.xshunt.low)
    let shunt_current = v(xcore.xshunt.low, vneg)/190
    print v(vneg) v(tap) v(xcore.ctl) shunt_vgs v(vneg_loop) v(pad)

    alter @vprobe[acmag]=1
    alter @iprobe[acmag]=0
    ac dec 40 10 100meg
    set first = $curplot
    alter @vprobe[acmag]=0
    alter @iprobe[acmag]=1
    ac dec 40 10 100meg
    let voltage_gain = -{$first}.v(ctl)/{$first}.v(ctl_return)
    let current_gain = i(vprobe)/(1 - i(vprobe))
    let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
    let magnitude = db(loop)
    let phase = 180*cph(loop)/pi
    meas ac ugf when magnitude=0 fall=1
    meas ac phase_ugf find phase when magnitude=0 fall=1
    let pm = 180 + phase_ugf
    let dc_gain = magnitude[0]
    print pm ugf dc_gain
    destroy $first
    destroy
  end
end
.endc
.end
