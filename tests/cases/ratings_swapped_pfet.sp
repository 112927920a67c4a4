ratings test deck, one thick pfet drawn each way round
Xfirst lo gate hi hi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
Xsecond hi gate lo hi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.end
