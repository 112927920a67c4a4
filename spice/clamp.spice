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
XM7 gate en source vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 1 um because at 0.5 um it passes about 150 uA with vdd plus 6 V across
XR2 gate replica vss sky130_fd_pr__res_high_po w=0.69 l=240 $ gate drive about 1.3 V at the limit

* replica diode under Rg, as in the shunt, with a bleed
* the bleed takes the gate back to vneg when the driver is off, since the diode alone would leave it a few hundred mV up
XM9 replica replica vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near threshold at the 5 uA limit
XR3 replica vneg vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1 Mohm bleed, under 1 uA at the diode voltage

* soft clamp in its own p-well at vneg
* the series resistor makes the lift close to an exponential of about 1 us, slow enough for the pump ladder to carry its inner nodes along
* the gate hold sets the ramp of the gate with the driver limit
XM8 soft gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ 5 to 8.5 mA peak
XR4 vss soft_middle vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ about 340 ohm in two halves, each under 5 V
XR5 soft_middle soft vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ second half
XC1 gate vneg sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF gate hold, bottom plate on vneg

* main clamp, same p-well
* its gate follows the soft clamp's through an RC, so it takes over once vneg is near ground
XR6 gate main_gate vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1 Mohm
XC2 main_gate vneg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, main clamp on about 1.5 us after the soft one
XM11 vss main_gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ about 30 ohm at ss_cold

* release while enabled
* both clamp gates are held at vneg while en is high, since through the bleed alone the main clamp kept conducting for about 2 us after en rose
* en_bar is made by a thick pfet and a pull-down resistor, because coupling lifts it a few mV above vdd as en falls, which a thin device beside it would take over its rating
XM12 en_bar en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, static
XR7 en_bar vss vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1 Mohm, 2 uA only while disabled
XM14 release_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA, drawn from vdd into vneg while enabled
XM15 release en_bar release_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for the same reason as XM7
XM16 release release vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the release drive one threshold up
XM17 gate release vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 times XM16
XM18 main_gate release vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM17
* once the clamp gate rises, release is tied to vneg, or it lags the lift and the XM16 drain junction goes forward
* XM19 is weak, so the release current still wins when en rises with the clamp gate up
XM19 release gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 uA at full gate drive
.ends clamp
