.subckt ota vdd vss inp inn out

* bias from vdd
XR1 vdd bias_n vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ 1 uA at tt
XM1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
XM2 bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with XM1
XM3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the tail

* input pair, body at the common source
XM4 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail, first unit
XM17 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XM5 left inp source_left tail sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 160 um2 for offset, weak inversion
XM6 right inn source_right tail sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matches XM5
* The degeneration halves the pair's transconductance, so the output side can run at a fifth of the pair
* current at the same crossover. The output then slews twice as fast from its windup clamp, which holds
* vneg above -0.7 V when vref is absent at start-up.
XR4 tail source_left vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, about 1/gm of the pair
XR5 tail source_right vss sky130_fd_pr__res_high_po w=0.35 l=43 $ matches XR4

* bleeds into both loads
* while the tap is far from ground the pair steers its whole tail to one side, so each load keeps a quarter
* microampere and its mirror stays on, ready for the tap crossing ground
XM21 left bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, an eighth of the tail
XM22 right bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM21

* loads with fivefold current division
* the output side runs at a fifth of the pair current, so the stage transconductance is gm1/5 and the Miller capacitor stays on chip
XM7 left left vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ four units, strong inversion for matching
XM8 right right vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matches XM7
XM9 mirror left vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 80 um2
XM10 first right vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 80 um2
XM11 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 uA on 160 um2
XM12 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM11

* second stage
XM13 out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XM8 density at 1 uA, small gate for the pole at first
XM14 pull bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA pull-up

* output clamp
* out hangs one driver threshold below pull, held there by the keeper when the first stage lets go
XM15 pull out out vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 25 times below the driver current density, idle in regulation
XM16 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, about 0.05 uA

* miller charge clamp
* a replica of the shunt driver watches out, and once the driver current falls below about 60 nA it feeds the Miller capacitor, so its charge stays near the regulation value during start-up
* the feed goes to the node between Rz and Cc, where the local loop sees a plain integrator, and the sense node is resistive so the loop has one pole
XM19 sense out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ four times the driver W/L, short to keep out light
XR3 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=3900 $ 3.6 Mohm, threshold about 0.25 uA in XM19
XM20 zero sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak feed, low gm

* miller compensation
XR2 first zero vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ about 2 Mohm, zero near 11 kHz
XC1 zero out sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7 pF, bottom plate on out

.ends ota
