.subckt pump vdd vss en pa pb qa qb vneg

* stages, ground to vneg
xstage1 vss l1 a1 b1 ga1 gb1 pa pb qa qb rail1 vss pump_stage
xstage2 l1 l2 a2 b2 ga2 gb2 pa pb qa qb rail2 vss pump_stage
xstage3 l2 l3 a3 b3 ga3 gb3 pa pb qa qb rail3 vss pump_stage_hv
xstage4 l3 l4 a4 b4 ga4 gb4 pa pb qa qb rail4 vss pump_stage_hv
xstage5 l4 l5 a5 b5 ga5 gb5 pa pb qa qb rail5 vss pump_stage_hv
xstage6 l5 vneg a6 b6 ga6 gb6 pa pb qa qb rail6 vss pump_stage_hv

* l node reservoirs
* An internal l node is drained by the falling node below it about 0.7 ns before the rising node
* above feeds it, and with device capacitance alone it dipped 0.45 V at every edge (stage 1 pair
* at 1.12 of its rating, tt, 400 uA). Nodes past l2 can reach 5 V, so they take series pairs.
XCl1 l1 vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCl2 l2 vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCl3 l3 ml3 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCm3 ml3 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCl4 l4 ml4 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCm4 ml4 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCl5 l5 ml5 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCm5 ml5 vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
Cml3 ml3 vss 480f $ bottom plate of the upper capacitor
Cml4 ml4 vss 480f $ bottom plate of the upper capacitor
Cml5 ml5 vss 480f $ bottom plate of the upper capacitor

* local resets and ladder
xreset1 vdd vss en vss l1 a1 b1 rail1 pump_reset
xreset2 vdd vss en l1 l2 a2 b2 rail2 pump_reset
xreset3 vdd vss en l2 l3 a3 b3 rail3 pump_reset
xreset4 vdd vss en l3 l4 a4 b4 rail4 pump_reset
xreset5 vdd vss en l4 l5 a5 b5 rail5 pump_reset
xreset6 vdd vss en l5 vneg a6 b6 rail6 pump_reset

.ends pump
