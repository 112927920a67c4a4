pump open-loop fit at two loads

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pump_stage.spice
.include ../../spice/pump_stage_hv.spice
.include ../../spice/pump_reset.spice
.include ../../spice/pump.spice

.param supply=1.8 load1=300u load2=400u initial=-6.8 settle=1.5u
.temp 27

* The middle plates of the series MIM pairs have no DC path.
.options rshunt=1e9

* supply and enable
Vdd vdd 0 {supply}
Ven en 0 {supply}

* phases, 1 ns edges, 200 ps non-overlap
* Each boost rises from the middle of its main edge and has fallen 150 ps before that phase
* starts to fall. A boost still high while the pumping node drops conducts back into it.
Vpa pasource 0 PULSE({supply} 0 0 1n 1n 1.7n 5n)
Vpb pbsource 0 PULSE({supply} 0 2.5n 1n 1n 1.7n 5n)
Vqa qasource 0 PULSE(0 {supply} 3.2n 0.3n 0.3n 1.05n 5n)
Vqb qbsource 0 PULSE(0 {supply} 5.7n 0.3n 0.3n 1.05n 5n)
Rpa pasource pa 5
Rpb pbsource pb 5
Rqa qasource qa 5
Rqb qbsource qb 5

xpump vdd 0 en pa pb qa qb vneg pump

* sensor stand-in
Cload vneg 0 20p
Vsense sense vneg 0
Iload 0 sense PWL(0 0 1n {load1} {settle} {load1} {settle+10n} {load2})
* Floating pumping nodes and wells give no DC solution, so every one is set near
* its pumping level, scaled from the starting output.
.ic v(vneg)={initial}
+ v(xpump.a1)={0} v(xpump.ga1)={0-0.5} v(xpump.xstage1.wla)={initial*1/6-0.5} v(xpump.xstage1.wha)={0-0.5} v(xpump.b1)={0} v(xpump.gb1)={0-0.5} v(xpump.xstage1.wlb)={initial*1/6-0.5} v(xpump.xstage1.whb)={0-0.5} v(xpump.xreset1.well)={initial*1/6-0.5} v(xpump.xreset1.rail)={initial*1/6-0.5} v(xpump.xreset1.middle)={initial*1/6-0.25} v(xpump.l1)={initial*1/6}
+ v(xpump.a2)={initial*1/6} v(xpump.ga2)={initial*1/6-0.5} v(xpump.xstage2.wla)={initial*2/6-0.5} v(xpump.xstage2.wha)={initial*1/6-0.5} v(xpump.b2)={initial*1/6} v(xpump.gb2)={initial*1/6-0.5} v(xpump.xstage2.wlb)={initial*2/6-0.5} v(xpump.xstage2.whb)={initial*1/6-0.5} v(xpump.xreset2.well)={initial*2/6-0.5} v(xpump.xreset2.rail)={initial*2/6-0.5} v(xpump.xreset2.middle)={initial*2/6-0.25} v(xpump.l2)={initial*2/6}
+ v(xpump.a3)={initial*2/6} v(xpump.ga3)={initial*2/6-0.5} v(xpump.xstage3.wla)={initial*3/6-0.5} v(xpump.xstage3.wha)={initial*2/6-0.5} v(xpump.b3)={initial*2/6} v(xpump.gb3)={initial*2/6-0.5} v(xpump.xstage3.wlb)={initial*3/6-0.5} v(xpump.xstage3.whb)={initial*2/6-0.5} v(xpump.xreset3.well)={initial*3/6-0.5} v(xpump.xreset3.rail)={initial*3/6-0.5} v(xpump.xreset3.middle)={initial*3/6-0.25} v(xpump.l3)={initial*3/6}
+ v(xpump.a4)={initial*3/6} v(xpump.ga4)={initial*3/6-0.5} v(xpump.xstage4.wla)={initial*4/6-0.5} v(xpump.xstage4.wha)={initial*3/6-0.5} v(xpump.xstage4.ma)={(initial*3/6+supply)/2} v(xpump.b4)={initial*3/6} v(xpump.gb4)={initial*3/6-0.5} v(xpump.xstage4.wlb)={initial*4/6-0.5} v(xpump.xstage4.whb)={initial*3/6-0.5} v(xpump.xstage4.mb)={(initial*3/6+supply)/2} v(xpump.xstage4.mga)={(initial*3/6-0.5)/2} v(xpump.xstage4.mgb)={(initial*3/6-0.5)/2} v(xpump.xreset4.well)={initial*4/6-0.5} v(xpump.xreset4.rail)={initial*4/6-0.5} v(xpump.xreset4.middle)={initial*4/6-0.25} v(xpump.l4)={initial*4/6}
+ v(xpump.a5)={initial*4/6} v(xpump.ga5)={initial*4/6-0.5} v(xpump.xstage5.wla)={initial*5/6-0.5} v(xpump.xstage5.wha)={initial*4/6-0.5} v(xpump.xstage5.ma)={(initial*4/6+supply)/2} v(xpump.b5)={initial*4/6} v(xpump.gb5)={initial*4/6-0.5} v(xpump.xstage5.wlb)={initial*5/6-0.5} v(xpump.xstage5.whb)={initial*4/6-0.5} v(xpump.xstage5.mb)={(initial*4/6+supply)/2} v(xpump.xstage5.mga)={(initial*4/6-0.5)/2} v(xpump.xstage5.mgb)={(initial*4/6-0.5)/2} v(xpump.xreset5.well)={initial*5/6-0.5} v(xpump.xreset5.rail)={initial*5/6-0.5} v(xpump.xreset5.middle)={initial*5/6-0.25} v(xpump.l5)={initial*5/6}
+ v(xpump.a6)={initial*5/6} v(xpump.ga6)={initial*5/6-0.5} v(xpump.xstage6.wla)={initial*6/6-0.5} v(xpump.xstage6.wha)={initial*5/6-0.5} v(xpump.xstage6.ma)={(initial*5/6+supply)/2} v(xpump.b6)={initial*5/6} v(xpump.gb6)={initial*5/6-0.5} v(xpump.xstage6.wlb)={initial*6/6-0.5} v(xpump.xstage6.whb)={initial*5/6-0.5} v(xpump.xstage6.mb)={(initial*5/6+supply)/2} v(xpump.xstage6.mga)={(initial*5/6-0.5)/2} v(xpump.xstage6.mgb)={(initial*5/6-0.5)/2} v(xpump.xreset6.well)={initial*6/6-0.5} v(xpump.xreset6.rail)={initial*6/6-0.5} v(xpump.xreset6.middle)={initial*6/6-0.25}

.save all
+ @m.xpump.xstage1.xmha.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage1.xmhb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xpump.xstage6.xmha.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage6.xmhb.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 50p 3u
meas tran vout1 avg v(vneg) from=1.4u to=1.5u
meas tran vout2 avg v(vneg) from=2.9u to=3.0u
meas tran current1 avg i(vsense) from=1.4u to=1.5u
meas tran current2 avg i(vsense) from=2.9u to=3.0u
let rout = (vout2 - vout1) / (current2 - current1)
let vth = -(vout1 - current1 * rout)
let iat6 = (vth - 6) / rout
print rout vth iat6
setplot tran1
write pump_tb.raw
rusage time
.endc

.end
