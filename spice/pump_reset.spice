.subckt pump_reset vdd vss en h l a b rail

* ladder segment, vss to vneg
* The segment is stiff while disabled, so the ladder holds l1 to l5 in proportion while the
* clamp lifts vneg.
* Each rail source feeds about 1.4 uA into its l while disabled, and only the ladder carries it
* away, so the disabled segment is kept near 7 kohm to hold every l within 0.1 V of ground.
XRupper h middle vss sky130_fd_pr__res_high_po w=0.35 l=5.4 $ 5 kohm, six make 42 kohm disabled
XRlower middle l vss sky130_fd_pr__res_high_po w=0.35 l=513 $ 475 kohm, six make 3 Mohm enabled
XMladder middle rail l l sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kohm across the lower part while disabled

* local reset rail
XMsource rail en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 2 uA at ss, held off by en
XRrail rail l vss sky130_fd_pr__res_high_po w=0.35 l=850 $ 0.8 Mohm
* The rail follows the ripple of l through this capacitor, so its n+ never sits under the well.
Crail rail l 50f
XMclamp1 rail rail clamp l sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail about 1.6 V over l
XMclamp2 clamp clamp l l sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail about 1.6 V over l

* node resets to l
* Pumping nodes dip under l at every falling edge. The 5 V threshold keeps these off then.
XMa a rail l l sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb b rail l l sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage order
* Conducts only while l rises above h, as it can while the pump starts, and carries the
* stage current so that l never overtakes h.
XMorder l l h l sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 100 uA at 0.3 V over h

XDwell l vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1e-3 $ token size, see the note on the diode model

.ends pump_reset
