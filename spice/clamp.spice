.subckt clamp vdd vss en vneg

* limit bias
* the bias stays up while enabled, because starting it with en gave a 0.3 V overshoot of the clamp gate
XR1 vdd bias_n vss sky130_fd_pr__res_high_po w=0.69 l=550 $ 5 uA at tt
XM3 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low vgs
XM4 bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 with XM3
XM5 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the limiter
* the limiter's drain drops about 0.9 V when en falls, so bias_p gets a large capacitor to keep its gate-drain kick from overdriving the clamp gate
XM10 vdd bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.9 pF hold on bias_p

* limiter and driver
XM6 source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 limit, small gate-drain capacitance
XM7 gate en source vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, sees vdd plus 6 V drain-source
XR2 gate replica vss sky130_fd_pr__res_high_po w=0.69 l=240 $ release peak under 1.8 V at ff_hot

* replica diode under Rg, as in the shunt, with a bleed
* the bleed takes the gate back to vneg when the driver is off, since the diode alone would leave it a few hundred mV up
XM9 replica replica vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near threshold at the 5 uA limit
XR3 replica vneg vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1 Mohm bleed, under 1 uA at the diode voltage

* clamp in its own p-well at vneg
XM8 vss gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ about 30 ohm at ss_cold
* as vneg rises on release the clamp's own gate charge pushes its gate up, about 0.8 V over the limit at ff_hot without this capacitor
XC1 gate vneg sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF gate hold, bottom plate on vneg
XD1 vneg vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4 $ token size, see the note on the diode model

* wire
C1 gate vss 20f
C3 vneg vss 160f
C2 source vss 5f
.ends clamp
