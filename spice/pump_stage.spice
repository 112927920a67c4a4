.subckt pump_stage h l a b ga gb pa pb qa qb vss

* pumping capacitors
XCa a pa sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF sets 10 kohm over six stages
XCb b pb sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF sets 10 kohm over six stages
Cpa pa vss 120f $ wire, bottom plate 8%
Cpb pb vss 120f $ wire, bottom plate 8%

* boost capacitors
XCga ga qa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF lifts ga by 0.85 vdd
XCgb gb qb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF lifts gb by 0.85 vdd
Cqa qa vss 5f $ wire
Cqb qb vss 5f $ wire
Ca a vss 10f $ wire
Cb b vss 10f $ wire
Cga ga vss 3f $ wire
Cgb gb vss 3f $ wire

* low side, cross-coupled
XMla a b l wla sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 pC in 1 ns
XMlb b a l wlb sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 pC in 1 ns

* high side, boosted gates
XMha a ga h wha sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold and wide, overdrive under 0.5 V at ss
XMhb b gb h whb sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold and wide, overdrive under 0.5 V at ss

* gate resets
* Each sits in the high-side well, which rests one threshold under h, so its own threshold
* carries no body effect and ga precharges close to h - Vth.
XMra ga h a wha sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, precharges ga close to h - Vth
XMrb gb h b whb sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, precharges ga close to h - Vth

* well selects
* Each well follows the lower channel node through a device gated by the higher one. It rests
* about one threshold under the higher node, so only a dip of more than a threshold is followed.
XMsla wla l a wla sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ well follows a 1.8 V/ns fall
XMslb wlb l b wlb sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ well follows a 1.8 V/ns fall
XMsha wha h a wha sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ well follows a 1.8 V/ns fall
XMshb whb h b whb sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ well follows a 1.8 V/ns fall

* wells over deep n-well
XDla wla vss sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22 $ 6 x 5 um well
XDlb wlb vss sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22 $ 6 x 5 um well
XDha wha vss sky130_fd_pr__model__parasitic__diode_pw2dn area=50 perim=30 $ 10 x 5 um well
XDhb whb vss sky130_fd_pr__model__parasitic__diode_pw2dn area=50 perim=30 $ 10 x 5 um well

.ends pump_stage
