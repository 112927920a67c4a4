pump disabled while pumping at -6 V

.include ../../build/corners/tt.spice
.include ../../spice/pump_stage.spice
.include ../../spice/pump_stage_hv.spice
.include ../../spice/pump_reset.spice
.include ../../spice/pump.spice

.param load=330u initial=-6.0 boost=2.5n off=301.8n
.options method=gear
.options rshunt=1e9

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 {vdd} {off} {vdd} {off+1n} 0)

* ideal phases, stopped with pa and pb high and both boosts low
* en falls just after pa has risen, so pb rises with a normal edge and pa stays high.
Vpaclock paclock 0 PULSE(0 {vdd} 0.3n 1.5n 1.5n 3.2n 10n)
Vpbclock pbclock 0 PULSE({vdd} 0 0 1.5n 1.5n 3.8n 10n)
Vqaclock qaclock 0 PULSE(0 {vdd} 2.0n 0.4n 0.4n {boost-0.4n} 10n)
Vqbclock qbclock 0 PULSE(0 {vdd} 7.0n 0.4n 0.4n {boost-0.4n} 10n)
Bpa pa 0 V = time < {off} ? v(paclock) : {vdd}
Bpb pb 0 V = time < {off} ? v(pbclock) : min({vdd}, {vdd}*(time-{off})/1.5n)
Bqa qa 0 V = time < {off} ? v(qaclock) : 0
Bqb qb 0 V = time < {off} ? v(qbclock) : 0

xpump vdd 0 en pa pb qa qb vneg pump

* sensor stand-in, the shunt's excess current ends with en
Cload vneg 0 20p
Vsense sense vneg 0
Iload 0 sense PWL(0 {load} {off} {load} {off+10n} 100u)

* clamp stand-in, lifts vneg from -6 V with a 1 us time constant
Bclamp vneg 0 I = time < {off} ? 0 : (v(vneg) + 6.0*exp(-(time-{off})/1u)) / 1k

.ic v(vneg)={initial}
+ v(xpump.a1)={initial*1/6} v(xpump.b1)={0} v(xpump.ga1)={initial*1/6} v(xpump.gb1)={0-0.4} v(xpump.xstage1.wha)={initial*1/6} v(xpump.xstage1.whb)={0-0.4} v(xpump.rail1)={initial*1/6} v(xpump.xreset1.clamp)={initial*1/6} v(xpump.xreset1.middle)={(0*96+initial*1/6)/97} v(xpump.l1)={initial*1/6}
+ v(xpump.a2)={initial*2/6} v(xpump.b2)={initial*1/6} v(xpump.ga2)={initial*2/6} v(xpump.gb2)={initial*1/6-0.4} v(xpump.xstage2.wha)={initial*2/6} v(xpump.xstage2.whb)={initial*1/6-0.4} v(xpump.rail2)={initial*2/6} v(xpump.xreset2.clamp)={initial*2/6} v(xpump.xreset2.middle)={(initial*1/6*96+initial*2/6)/97} v(xpump.l2)={initial*2/6}
+ v(xpump.a3)={initial*3/6} v(xpump.b3)={initial*2/6} v(xpump.ga3)={initial*3/6} v(xpump.gb3)={initial*2/6-0.4} v(xpump.xstage3.wha)={initial*3/6} v(xpump.xstage3.whb)={initial*2/6-0.4} v(xpump.rail3)={initial*3/6} v(xpump.xreset3.clamp)={initial*3/6} v(xpump.xreset3.middle)={(initial*2/6*96+initial*3/6)/97} v(xpump.xstage3.ma)={initial*3/6/2} v(xpump.xstage3.mb)={(initial*2/6+vdd)/2} v(xpump.xstage3.mga)={initial*3/6/2} v(xpump.xstage3.mgb)={(initial*2/6-0.4)/2} v(xpump.l3)={initial*3/6} v(xpump.ml3)={initial*3/6*0.48}
+ v(xpump.a4)={initial*4/6} v(xpump.b4)={initial*3/6} v(xpump.ga4)={initial*4/6} v(xpump.gb4)={initial*3/6-0.4} v(xpump.xstage4.wha)={initial*4/6} v(xpump.xstage4.whb)={initial*3/6-0.4} v(xpump.rail4)={initial*4/6} v(xpump.xreset4.clamp)={initial*4/6} v(xpump.xreset4.middle)={(initial*3/6*96+initial*4/6)/97} v(xpump.xstage4.ma)={initial*4/6/2} v(xpump.xstage4.mb)={(initial*3/6+vdd)/2} v(xpump.xstage4.mga)={initial*4/6/2} v(xpump.xstage4.mgb)={(initial*3/6-0.4)/2} v(xpump.l4)={initial*4/6} v(xpump.ml4)={initial*4/6*0.48}
+ v(xpump.a5)={initial*5/6} v(xpump.b5)={initial*4/6} v(xpump.ga5)={initial*5/6} v(xpump.gb5)={initial*4/6-0.4} v(xpump.xstage5.wha)={initial*5/6} v(xpump.xstage5.whb)={initial*4/6-0.4} v(xpump.rail5)={initial*5/6} v(xpump.xreset5.clamp)={initial*5/6} v(xpump.xreset5.middle)={(initial*4/6*96+initial*5/6)/97} v(xpump.xstage5.ma)={initial*5/6/2} v(xpump.xstage5.mb)={(initial*4/6+vdd)/2} v(xpump.xstage5.mga)={initial*5/6/2} v(xpump.xstage5.mgb)={(initial*4/6-0.4)/2} v(xpump.l5)={initial*5/6} v(xpump.ml5)={initial*5/6*0.48}
+ v(xpump.a6)={initial*6/6} v(xpump.b6)={initial*5/6} v(xpump.ga6)={initial*6/6} v(xpump.gb6)={initial*5/6-0.4} v(xpump.xstage6.wha)={initial*6/6} v(xpump.xstage6.whb)={initial*5/6-0.4} v(xpump.rail6)={initial*6/6} v(xpump.xreset6.clamp)={initial*6/6} v(xpump.xreset6.middle)={(initial*5/6*96+initial*6/6)/97} v(xpump.xstage6.ma)={initial*6/6/2} v(xpump.xstage6.mb)={(initial*5/6+vdd)/2} v(xpump.xstage6.mga)={initial*6/6/2} v(xpump.xstage6.mgb)={(initial*5/6-0.4)/2}

.save i(vdd) v(vneg) v(en) v(pa) v(pb) v(qa) v(qb) v(vdd) v(vneg) v(xpump.a1) v(xpump.a2) v(xpump.a3) v(xpump.a4) v(xpump.a5) v(xpump.a6) v(xpump.b1) v(xpump.b2) v(xpump.b3) v(xpump.b4) v(xpump.b5) v(xpump.b6) v(xpump.ga1) v(xpump.ga2) v(xpump.ga3) v(xpump.ga4) v(xpump.ga5) v(xpump.ga6) v(xpump.gb1) v(xpump.gb2) v(xpump.gb3) v(xpump.gb4) v(xpump.gb5) v(xpump.gb6) v(xpump.l1) v(xpump.l2) v(xpump.l3) v(xpump.l4) v(xpump.l5) v(xpump.ml3) v(xpump.ml4) v(xpump.ml5) v(xpump.xreset1.clamp) v(xpump.xreset1.middle) v(xpump.rail1) v(xpump.xreset2.clamp) v(xpump.xreset2.middle) v(xpump.rail2) v(xpump.xreset3.clamp) v(xpump.xreset3.middle) v(xpump.rail3) v(xpump.xreset4.clamp) v(xpump.xreset4.middle) v(xpump.rail4) v(xpump.xreset5.clamp) v(xpump.xreset5.middle) v(xpump.rail5) v(xpump.xreset6.clamp) v(xpump.xreset6.middle) v(xpump.rail6) v(xpump.xstage1.wha) v(xpump.xstage1.whb) v(xpump.xstage2.wha) v(xpump.xstage2.whb) v(xpump.xstage3.ma) v(xpump.xstage3.mb) v(xpump.xstage3.mga) v(xpump.xstage3.mgb) v(xpump.xstage3.wha) v(xpump.xstage3.whb) v(xpump.xstage4.ma) v(xpump.xstage4.mb) v(xpump.xstage4.mga) v(xpump.xstage4.mgb) v(xpump.xstage4.wha) v(xpump.xstage4.whb) v(xpump.xstage5.ma) v(xpump.xstage5.mb) v(xpump.xstage5.mga) v(xpump.xstage5.mgb) v(xpump.xstage5.wha) v(xpump.xstage5.whb) v(xpump.xstage6.ma) v(xpump.xstage6.mb) v(xpump.xstage6.mga) v(xpump.xstage6.mgb) v(xpump.xstage6.wha) v(xpump.xstage6.whb)

.control
set num_threads=1
tran 50p 3.3u
write pump_disable_tb.raw
rusage all
.endc

.end
