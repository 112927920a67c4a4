ratings test deck, same devices in the other order
XC1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 n1 n2 n3 cell
.subckt cell a b well
XD1 well b sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=12
XM1 a b well well sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.end
