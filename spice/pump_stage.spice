.subckt pump_stage h l a b ga gb pa pb qa qb vss

* pumping capacitors
XCa a pa sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF sets 10 kohm over six stages at 100 MHz
XCb b pb sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF sets 10 kohm over six stages at 100 MHz
Cpa pa vss 240f $ bottom plate
Cpb pb vss 240f $ bottom plate
Ca a vss 20f $ wire
Cb b vss 20f $ wire

* boost capacitors
XCga ga qa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
XCgb gb qb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
Cqa qa vss 16f $ bottom plate
Cqb qb vss 16f $ bottom plate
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

.ends pump_stage
