.subckt pump vdd vss en pa pb qa qb vneg

* stages, ground to vneg
xstage1 vss l1 a1 b1 ga1 gb1 pa pb qa qb vss pump_stage
xstage2 l1 l2 a2 b2 ga2 gb2 pa pb qa qb vss pump_stage
xstage3 l2 l3 a3 b3 ga3 gb3 pa pb qa qb vss pump_stage_hv
xstage4 l3 l4 a4 b4 ga4 gb4 pa pb qa qb vss pump_stage_hv
xstage5 l4 l5 a5 b5 ga5 gb5 pa pb qa qb vss pump_stage_hv
xstage6 l5 vneg a6 b6 ga6 gb6 pa pb qa qb vss pump_stage_hv

* local resets and ladder
xreset1 vdd vss en vss l1 a1 b1 ga1 gb1 pump_reset
xreset2 vdd vss en l1 l2 a2 b2 ga2 gb2 pump_reset
xreset3 vdd vss en l2 l3 a3 b3 ga3 gb3 pump_reset
xreset4 vdd vss en l3 l4 a4 b4 ga4 gb4 pump_reset
xreset5 vdd vss en l4 l5 a5 b5 ga5 gb5 pump_reset
xreset6 vdd vss en l5 vneg a6 b6 ga6 gb6 pump_reset

.ends pump
