ratings test deck, a flat core with no shunt or clamp gate net
.subckt core vneg
X1 0 other vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
xcore vneg core
.end
