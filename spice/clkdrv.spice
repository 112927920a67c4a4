.subckt clkdrv vdd vss ck1 ck2 en pa pb qa qb

* enable, slow on and fast off
* en rising passes four long-gate inverters so the phases hold at rest for at least 3 ns
* while the pump resets let go. en falling reaches the nand directly.
XMN1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local load
XMP1 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMN2 en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local load
XMP2 en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMN3 en_delay1 en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate sets the release delay
XMP3 en_delay1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate sets the release delay
XMN4 en_delay2 en_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMP4 en_delay2 en_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMN5 en_delay3 en_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMP5 en_delay3 en_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMN6 en_delay4 en_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMP6 en_delay4 en_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay
XMN7 en_slow_n en_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the slow ramp
XMP7 en_slow_n en_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the slow ramp
XMN8 en_on_n en_buf en_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMN9 en_mid en_slow_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMP8 en_on_n en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMP9 en_on_n en_slow_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMN10 en_slow_n_b en_slow_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local load
XMP10 en_slow_n_b en_slow_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, local load
XMN11 en_on en_on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to four gates
XMP11 en_on en_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to four gates
* wire
Cen_n en_n vss 3f
Cen_buf en_buf vss 3f
Cen_slow_n en_slow_n vss 3f
Cen_slow_n_b en_slow_n_b vss 3f
Cen_on_n en_on_n vss 3f
Cen_on en_on vss 3f
Cen_delay1 en_delay1 vss 3f
Cen_delay2 en_delay2 vss 3f
Cen_delay3 en_delay3 vss 3f
Cen_delay4 en_delay4 vss 3f

* ck1 input buffer
XMN12 ck1_n ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
XMP12 ck1_n ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, light load
XMN13 ck1_buf ck1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
XMP13 ck1_buf ck1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, light load

* non-overlap core, side a
* a main phase falls only after its boost phase is low, and the other request waits for
* the same. request_late copies the boost path delay so the off delay does not depend on
* whether the boost phase fired, which otherwise lets one side lock out its boost phase.
XMN14 request_n_a ck1_buf core_mid1_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN15 core_mid1_a request_n_b core_mid2_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN16 core_mid2_a qb_low core_mid3_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN17 core_mid3_a request_late_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMP14 request_n_a ck1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP15 request_n_a request_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP16 request_n_a qb_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP17 request_n_a request_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMN18 request_a request_n_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one load
XMP18 request_a request_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, one load
XMN19 late1_a request_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the boost nand pull-up
XMP19 late1_a request_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the boost nand pull-up
XMN20 late2_a late1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the first taper, scaled
XMP20 late2_a late1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copies the first taper, scaled
XMN21 request_late_a late2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the second taper, scaled
XMP21 request_late_a late2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the second taper, scaled

* main phase pa
XMN22 pa_drive request_n_a pa_mid1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN23 pa_mid1 en_on pa_mid2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN24 pa_mid2 request_late_a pa_mid3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN25 pa_mid3 qa_low vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMP22 pa_drive request_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP23 pa_drive en_on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP24 pa_drive request_late_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP25 pa_drive qa_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMN26 pa_gate pa_drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edge into the output gate
XMP26 pa_gate pa_drive vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ fast edge into the output gate
XMN27 pa pa_gate vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 1 ns edge into 10 pF
XMP27 pa pa_gate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=0.15 nf=10 ad=18.125 as=21.75 pd=127.9 ps=153.48 $ 1 ns edge into 10 pF

* boost phase qa
* qa rises from a high-threshold sense of pa itself, so it follows the real load and edge.
XMN28 pa_high_n pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skewed to trip high on the slow edge
XMP28 pa_high_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to trip high on the slow edge
XMN29 pa_high pa_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, light load
XMP29 pa_high pa_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, light load
XMN30 qa_drive_n request_a qa_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMN31 qa_mid1 en_on qa_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMN32 qa_mid2 pa_high vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMP30 qa_drive_n request_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMP31 qa_drive_n en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMP32 qa_drive_n pa_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMN33 qa_drive qa_drive_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ taper
XMP33 qa_drive qa_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMN34 qa_low qa_drive vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMP34 qa_low qa_drive vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ taper
XMN35 qa qa_low vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.2 ns edge into 1 pF
XMP35 qa qa_low vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48 $ 0.2 ns edge into 1 pF

* wire
Cck1_n ck1_n vss 3f
Cck1_buf ck1_buf vss 3f
Crequest_n_a request_n_a vss 3f
Crequest_a request_a vss 3f
Clate1_a late1_a vss 3f
Clate2_a late2_a vss 3f
Crequest_late_a request_late_a vss 3f
Cpa_drive pa_drive vss 3f
Cpa_high_n pa_high_n vss 3f
Cpa_high pa_high vss 3f
Cqa_drive_n qa_drive_n vss 3f
Cqa_drive qa_drive vss 3f
Cpa_gate pa_gate vss 15f
Cpa pa vss 30f
Cqa_low qa_low vss 10f
Cqa qa vss 15f

* ck2 input buffer
XMN36 ck2_n ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
XMP36 ck2_n ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, light load
XMN37 ck2_buf ck2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load
XMP37 ck2_buf ck2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, light load

* non-overlap core, side b
XMN38 request_n_b ck2_buf core_mid1_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN39 core_mid1_b request_n_a core_mid2_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN40 core_mid2_b qa_low core_mid3_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMN41 core_mid3_b request_late_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core gate, light load
XMP38 request_n_b ck2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP39 request_n_b request_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP40 request_n_b qa_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMP41 request_n_b request_late_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ core gate, light load
XMN42 request_b request_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one load
XMP42 request_b request_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, one load
XMN43 late1_b request_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the boost nand pull-up
XMP43 late1_b request_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the boost nand pull-up
XMN44 late2_b late1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the first taper, scaled
XMP44 late2_b late1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copies the first taper, scaled
XMN45 request_late_b late2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the second taper, scaled
XMP45 request_late_b late2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the second taper, scaled

* main phase pb
XMN46 pb_drive request_n_b pb_mid1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN47 pb_mid1 en_on pb_mid2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN48 pb_mid2 request_late_b pb_mid3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMN49 pb_mid3 qb_low vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the pre-driver
XMP46 pb_drive request_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP47 pb_drive en_on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP48 pb_drive request_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMP49 pb_drive qb_low vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pre-driver
XMN50 pb_gate pb_drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edge into the output gate
XMP50 pb_gate pb_drive vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ fast edge into the output gate
XMN51 pb pb_gate vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 1 ns edge into 10 pF
XMP51 pb pb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=0.15 nf=10 ad=18.125 as=21.75 pd=127.9 ps=153.48 $ 1 ns edge into 10 pF

* boost phase qb
XMN52 pb_high_n pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skewed to trip high on the slow edge
XMP52 pb_high_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to trip high on the slow edge
XMN53 pb_high pb_high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, light load
XMP53 pb_high pb_high_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, light load
XMN54 qb_drive_n request_b qb_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMN55 qb_mid1 en_on qb_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMN56 qb_mid2 pb_high vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load
XMP54 qb_drive_n request_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMP55 qb_drive_n en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMP56 qb_drive_n pb_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMN57 qb_drive qb_drive_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ taper
XMP57 qb_drive qb_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMN58 qb_low qb_drive vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMP58 qb_low qb_drive vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ taper
XMN59 qb qb_low vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.2 ns edge into 1 pF
XMP59 qb qb_low vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48 $ 0.2 ns edge into 1 pF

* wire
Cck2_n ck2_n vss 3f
Cck2_buf ck2_buf vss 3f
Crequest_n_b request_n_b vss 3f
Crequest_b request_b vss 3f
Clate1_b late1_b vss 3f
Clate2_b late2_b vss 3f
Crequest_late_b request_late_b vss 3f
Cpb_drive pb_drive vss 3f
Cpb_high_n pb_high_n vss 3f
Cpb_high pb_high vss 3f
Cqb_drive_n qb_drive_n vss 3f
Cqb_drive qb_drive vss 3f
Cpb_gate pb_gate vss 15f
Cpb pb vss 30f
Cqb_low qb_low vss 10f
Cqb qb vss 15f

.ends clkdrv
