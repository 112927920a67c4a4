.subckt tapsw vdd vss test_tap tap tap_pad

* select inverter
XM1 select_bar test_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
XM2 select_bar test_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static

* transmission gate
XM3 tap test_tap tap_pad vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ both halves weak at 0.8 V and ss_cold
XM4 tap select_bar tap_pad vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ carries the top of the 0.8 V range

* wire
C1 select_bar vss 5f
.ends tapsw
