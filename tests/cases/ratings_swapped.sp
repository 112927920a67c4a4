ratings test deck, one thick nfet drawn each way round
Xfirst hi gate lo lo sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
Xsecond lo gate hi lo sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.end
