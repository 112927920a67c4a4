.subckt pump_stage_hv h l a b ga gb pa pb qa qb rail vss

* pumping capacitors
* Each capacitor is a series pair, because a disable holds up to VDD plus six stage steps
* across it. The middle plates float, so a deck solving an operating point needs rshunt.
XCa1 a ma sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ 5.2 pF, pair makes 2.6 pF
XCa2 ma pa sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ 5.2 pF, pair makes 2.6 pF
XCb1 b mb sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ 5.2 pF, pair makes 2.6 pF
XCb2 mb pb sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ 5.2 pF, pair makes 2.6 pF
Cma ma vss 416f $ bottom plate of the upper capacitor
Cmb mb vss 416f $ bottom plate of the upper capacitor
Cpa pa vss 416f $ bottom plate
Cpb pb vss 416f $ bottom plate
Ca a vss 20f $ wire
Cb b vss 20f $ wire

* boost capacitors
XCga1 ga mga sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, pair makes 200 fF
XCga2 mga qa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, pair makes 200 fF
XCgb1 gb mgb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, pair makes 200 fF
XCgb2 mgb qb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, pair makes 200 fF
Cmga mga vss 32f $ bottom plate of the upper capacitor
Cmgb mgb vss 32f $ bottom plate of the upper capacitor
Cqa qa vss 32f $ bottom plate
Cqb qb vss 32f $ bottom plate
Cga ga vss 5f $ wire
Cgb gb vss 5f $ wire

* low side, cross-coupled
* The wells sit at l. A falling node must stay within 0.1 V of l anyway for the pair's
* gate oxide, so a select would only add a dead zone.
XMla a b l l sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ carries the slew current of the falling edge
XMlb b a l l sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ carries the slew current of the falling edge
XDla l vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model

* high side
XMha a ga h wha sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ boosted, finishes the transfer
XMhb b gb h whb sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ boosted, finishes the transfer
XMda a a h wha sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ conducts from the rising edge, before the boost
XMdb b b h whb sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ conducts from the rising edge, before the boost

* boosted gate precharge and reset
XMpa ga h a wha sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ ga keeps up with the rise of a
XMpb gb h b whb sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ gb keeps up with the rise of b
* Once its node overshoots h the gate is brought up to h itself, so the boost starts from h.
* A low-threshold part here would drain the boost at tt, where the overshoot exceeds its threshold.
XMqa ga a h wha sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqb gb b h whb sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The reset is gated by the opposite node, so it clears a boosted gate even while l sits
* above h at start-up. Gate to drain reaches a boost plus a stage step, hence a 5 V part.
XMra ga b a wha sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb gb a b whb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side wells
* A well must never sit above its gate node, which lags its rising node by a threshold until the
* h precharge takes over. The well is tied to its node while the opposite node is high, helped
* on the falling edge by the select gated by h, and to its gate node from there on, so it rises
* no faster than the gate and rests a threshold under h through the boost.
XMsa wha b a wha sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb whb a b whb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfa wha h a wha sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb whb h b whb sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwa wha h ga wha sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwb whb h gb whb sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDha wha vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model
XDhb whb vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model

* disabled
* The local reset ties a and b to l, the gates follow their node and the high-side wells go to
* l, so nothing floats once the stage step has collapsed. The well ties sit in the low-side
* well, because a node left high by the last edge stays above h until its reset has pulled it down.
XMta ga rail a wha sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb gb rail b whb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMua wha rail l l sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMub whb rail l l sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pump_stage_hv
