.subckt shunt vdd vss ctl test_open en vneg

* limit bias
XR1 vdd bias_n vss sky130_fd_pr__res_high_po w=0.69 l=550 $ 5 uA at tt
XM1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low vgs
XM2 bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 with XM1
XM3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, matches the limiter

* limiter, test switch and driver
XM4 limit bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, source side keeps its drain still
XM5 source test_open limit vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at 5 uA
* a long driver keeps its drain conductance, which vneg sees as a resistor through Rg and the shunt, small
XM6 gate ctl source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for output resistance, wide for ss_cold headroom
XR2 gate replica vss sky130_fd_pr__res_high_po w=0.69 l=240 $ limit times Rg about 0.65 V at ff_hot

* replica diode under Rg
* the limit current follows (vdd - vgs)/Rb, which falls 40% from ff_hot to ss_cold, so the diode adds a shunt-type threshold to the gate drive and keeps the limit near 1.4 V at every corner
XM8 replica replica vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near threshold at the 5 uA limit

* gate hold while disabled
* when en falls the clamp lifts vneg and the driver lets go, so the gate must be carried up by a switch to vneg, or the replica drain junction goes forward
XM9 hold_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the limit, small to keep its kick on bias_p down
* XM9's drain jumps to vdd as en rises and kicks bias_p, which XM4's gate-drain capacitance passes to the limiter node, 2 mV above vdd at ff_hot without this hold
XM13 vdd bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.8 pF hold on bias_p
XM10 hold en hold_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, at 0.5 um it leaks tens of uA with vdd plus 6 V across
XM12 hold hold vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the hold drive one threshold up
XR4 hold vneg vss sky130_fd_pr__res_high_po w=0.35 l=3300 $ 3 Mohm bleed, takes hold back to vneg
XM11 gate hold vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 times XM12, ties the gate to vneg

* shunt in its own p-well at vneg
* the source resistor flattens the shunt transconductance at high current
XM7 vss gate low vneg sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ 1.6 mA at 0.45 V drain-source, ff_hot
XR3 low vneg vss sky130_fd_pr__res_high_po w=5.73 l=2 $ about 190 ohm degeneration
.ends shunt
