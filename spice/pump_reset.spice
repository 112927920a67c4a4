.subckt pump_reset vdd vss en h l a b ga gb

* ladder, vss to vneg
XRladder h l vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 0.5 Mohm, six make 3 Mohm

* local reset rail
XMsource rail en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 2 uA at ss, held off by en
XRrail rail l vss sky130_fd_pr__res_high_po w=0.35 l=850 $ 0.8 Mohm, rail about 1.4 V at ss
Crail rail vss 5f $ wire

* The rail drives thin gates referred to l, so two diode-connected devices clamp it
* where the source current runs high (fast, hot, high supply).
XMclamp1 rail rail middle well sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, clamps the rail near 1.7 V at 7 uA
XMclamp2 middle middle l well sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, clamps the rail near 1.7 V at 7 uA

* node resets to l
* Pumping nodes dip below l by the transfer step, up to 1 V at full load, which turns these
* resets on while the pump runs. They are long so that the charge lost per dip stays small.
XMa a rail l well sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears 1.5 pF in 200 ns, 10 fC per dip
XMb b rail l well sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears 1.5 pF in 200 ns, 10 fC per dip
XMga ga rail l well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 V part, a boosted gate sits 2.6 V over l
XMgb gb rail l well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 V part, a boosted gate sits 2.6 V over l

* well select
* a and b dip under l while pumping, so the shared well follows the lower of them
* and stays one threshold under l otherwise.
XMselecta well l a well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well follows a 1.8 V/ns fall
XMselectb well l b well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well follows a 1.8 V/ns fall
XDwell well vss sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26 $ 8 x 5 um well

.ends pump_reset
