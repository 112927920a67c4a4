.subckt divider vref tap vneg vss

* end dummies
XR1 vref vref vss sky130_fd_pr__res_high_po w=1.41 l=216 $ dummy
XR16 vneg vneg vss sky130_fd_pr__res_high_po w=1.41 l=216 $ dummy

* upper leg, two units
* every unit is about 50 kohm on 305 um2, so one unit has 0.12% sigma and the ratio under 0.1%
XR2 vref upper1 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR3 upper1 tap vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit

* lower leg, twelve units
XR4 tap lower1 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR5 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR6 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR7 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR8 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR9 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR10 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR11 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR12 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR13 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR14 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit
XR15 lower11 vneg vss sky130_fd_pr__res_high_po w=1.41 l=216 $ unit

* feed-forward across the lower leg
* a tester's 5 pF on tap_pad would put a pole near 370 kHz on the 86 kohm tap, so these capacitors hold the divider ratio up past the crossover
* the pair meets at the middle of the lower leg, where the divider fixes the shared plate and each capacitor sees 3 V
XC1 tap lower6 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF, zero near 460 kHz
XC2 lower6 vneg sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches XC1

.ends divider
