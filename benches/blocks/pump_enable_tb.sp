pump enabled from ground with 100 uA

.include ../../build/corners/tt.spice
.include ../../spice/pump_stage.spice
.include ../../spice/pump_stage_hv.spice
.include ../../spice/pump_reset.spice
.include ../../spice/pump.spice

.param load=100u boost=2.5n on=150n start=205n
.options method=gear
* rshunt gives every floating node a path to ground, so the operating point with en low
* starts every node of the pump at ground.
.options rshunt=1e9

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 {on} 0 {on+1n} {vdd})

* ideal phases, at rest with pa and pb high until the first edge, which is pa falling
Vpaclock paclock 0 PULSE(0 {vdd} 0.3n 1.5n 1.5n 3.2n 10n)
Vpbclock pbclock 0 PULSE({vdd} 0 0 1.5n 1.5n 3.8n 10n)
Vqaclock qaclock 0 PULSE(0 {vdd} 2.0n 0.4n 0.4n {boost-0.4n} 10n)
Vqbclock qbclock 0 PULSE(0 {vdd} 7.0n 0.4n 0.4n {boost-0.4n} 10n)
Bpa pa 0 V = time < {start} ? {vdd} : v(paclock)
Bpb pb 0 V = time < {start+1.8n} ? {vdd} : v(pbclock)
Bqa qa 0 V = time < {start} ? 0 : v(qaclock)
Bqb qb 0 V = time < {start} ? 0 : v(qbclock)

xpump vdd 0 en pa pb qa qb vneg pump

* clamp stand-in, holds vneg at ground until en rises
Bclamp vneg 0 I = v(en) < {vdd/2} ? v(vneg)/100 : 0

* sensor stand-in
Cload vneg 0 20p
Vsense sense vneg 0
Iload 0 sense PWL(0 0 {start} 0 {start+10n} {load})

.save i(vdd) v(vneg) v(en) v(pa) v(pb) v(qa) v(qb) v(vdd) v(vneg) v(xpump.a1) v(xpump.a2) v(xpump.a3) v(xpump.a4) v(xpump.a5) v(xpump.a6) v(xpump.b1) v(xpump.b2) v(xpump.b3) v(xpump.b4) v(xpump.b5) v(xpump.b6) v(xpump.ga1) v(xpump.ga2) v(xpump.ga3) v(xpump.ga4) v(xpump.ga5) v(xpump.ga6) v(xpump.gb1) v(xpump.gb2) v(xpump.gb3) v(xpump.gb4) v(xpump.gb5) v(xpump.gb6) v(xpump.l1) v(xpump.l2) v(xpump.l3) v(xpump.l4) v(xpump.l5) v(xpump.ml3) v(xpump.ml4) v(xpump.ml5) v(xpump.xreset1.clamp) v(xpump.xreset1.middle) v(xpump.rail1) v(xpump.xreset2.clamp) v(xpump.xreset2.middle) v(xpump.rail2) v(xpump.xreset3.clamp) v(xpump.xreset3.middle) v(xpump.rail3) v(xpump.xreset4.clamp) v(xpump.xreset4.middle) v(xpump.rail4) v(xpump.xreset5.clamp) v(xpump.xreset5.middle) v(xpump.rail5) v(xpump.xreset6.clamp) v(xpump.xreset6.middle) v(xpump.rail6) v(xpump.xstage1.wha) v(xpump.xstage1.whb) v(xpump.xstage2.wha) v(xpump.xstage2.whb) v(xpump.xstage3.ma) v(xpump.xstage3.mb) v(xpump.xstage3.mga) v(xpump.xstage3.mgb) v(xpump.xstage3.wha) v(xpump.xstage3.whb) v(xpump.xstage4.ma) v(xpump.xstage4.mb) v(xpump.xstage4.mga) v(xpump.xstage4.mgb) v(xpump.xstage4.wha) v(xpump.xstage4.whb) v(xpump.xstage5.ma) v(xpump.xstage5.mb) v(xpump.xstage5.mga) v(xpump.xstage5.mgb) v(xpump.xstage5.wha) v(xpump.xstage5.whb) v(xpump.xstage6.ma) v(xpump.xstage6.mb) v(xpump.xstage6.mga) v(xpump.xstage6.mgb) v(xpump.xstage6.wha) v(xpump.xstage6.whb)

.control
set num_threads=1
tran 50p 1.2u
write pump_enable_tb.raw
rusage all
.endc

.end
