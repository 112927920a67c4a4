ratings test deck, own gate-source bound of the shunt
.subckt shunt g vneg
XM1 0 g vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
Xshunt gate vneg shunt
Xother 0 gate vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.end
