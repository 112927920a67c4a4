ratings test deck, a flat core as extraction gives it
.subckt core vneg
X0 0 xshunt_gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X1 0 other vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
xcore vneg core
.end
