ratings test deck with a subcircuit that never ends
.subckt cell a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 n2 cell
.end
