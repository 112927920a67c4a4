.subckt pump_stage_hv h l a b ga gb pa pb qa qb vss

* pumping capacitors
* Each capacitor is a series pair, because a disable holds up to VDD plus six stage steps
* across it. The middle plates float, so a deck solving an operating point needs rshunt.
XCa1 a ma sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCa2 ma pa sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCb1 b mb sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
XCb2 mb pb sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, pair makes 3 pF
Cma ma vss 480f $ bottom plate of the upper capacitor
Cmb mb vss 480f $ bottom plate of the upper capacitor
Cpa pa vss 480f $ bottom plate
Cpb pb vss 480f $ bottom plate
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
* The reset is gated by the opposite node, so it clears a boosted gate even while l sits
* above h at start-up. Gate to drain reaches a boost plus a stage step, hence a 5 V part.
XMra ga b a wha sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb gb a b whb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side wells
* A high-side well follows its node up to a threshold under h and is then left there, so it
* stays under both channel terminals through the high phase and picks the node up again as it falls.
XMsa wha h a wha sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb whb h b whb sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDha wha vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model
XDhb whb vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model

.ends pump_stage_hv
