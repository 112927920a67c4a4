.subckt clkdrv vdd vss ck1 ck2 en pa pb qa qb

* enable, slow on and fast off
XMN1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRen en_n en_slow vss sky130_fd_pr__res_high_po w=0.35 l=40 $ release delay
XCen en_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ release delay
* nor: en_n turns off first, so it sits at vdd
XMP2 en_on_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 en_on en_slow en_on_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 en_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 en_on en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release synchronized to ck1 high, reset at once by en_on
* the flip-flop then toggles no sooner than half an input period after pa starts to fall.
* the keeper pair is a weak inverter back from en_sync, which the set and reset paths overdrive.
XMP4 en_sync_n en_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 en_sync_n ck2_n set_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN5 set_mid en_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 set_mid en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stack node off vss while en_on is low
XMN6 en_sync_n en_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP6 en_sync_n en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN7 en_sync en_sync_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fans out to the core and pre-drivers
XMP7 en_sync en_sync_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clock inputs
XMN8 ck1_n ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP8 ck1_n ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN9 ck2_n ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 ck2_n ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* toggle flip-flop, master open while ck1 is low
* reset is synchronous: d is held low while en_sync is low, and the running clocks clear
* both latches within one input period.
XMP10 toggle_mid count vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP11 toggle_d en_sync_n toggle_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN10 toggle_d count vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 toggle_d en_sync_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 master ck1_n toggle_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 master ck2_n toggle_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN13 master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP13 master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN14 master_hold master_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14 master_hold master_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN15 master ck2_n master_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP15 master ck1_n master_hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN16 count_n ck2_n master_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP16 count_n ck1_n master_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN17 count count_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP17 count count_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN18 count_hold count vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP18 count_hold count vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN19 count_n ck1_n count_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP19 count_n ck2_n count_hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap core
* each side waits for the other's request to be off, through a delay that sets the dead time.
* only side b is gated by en_sync. The reset flip-flop holds side a idle, and a gated side a
* would have its bottom nfet turned off by that reset after en_sync had turned its top nfet off,
* leaving the stack node to float under vss.
XMN20 request_n_a vdd core_mid1_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the en_sync device of side b
XMN21 core_mid1_a idle_b core_mid2_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN22 core_mid2_a count vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP20 request_n_a idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP21 request_n_a count vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN23 request_a request_n_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP22 request_a request_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRa request_n_a idle_a vss sky130_fd_pr__res_high_po w=0.35 l=11 $ dead time, shorter at ss_cold where res and cap run low
XCa idle_a vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ dead time
XMN24 request_n_b en_sync core_mid1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN25 core_mid1_b idle_a core_mid2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP23 request_n_b en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN26 core_mid2_b count_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP24 request_n_b idle_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP25 request_n_b count_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN27 request_b request_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP26 request_b request_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb request_n_b idle_b vss sky130_fd_pr__res_high_po w=0.35 l=11 $ dead time, shorter at ss_cold where res and cap run low
XCb idle_b vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ dead time

* main phase pa
XMN28 pa_pre en_sync pa_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN29 pa_mid request_n_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP27 pa_pre en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP28 pa_pre request_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN30 pa_gate pa_pre vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP29 pa_gate pa_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN31 pa pa_gate vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=8 ad=7.83 as=9.7875 pd=56.32 ps=70.4 $ 1.0 to 1.7 ns edges into 19.5 pF
XMP30 pa pa_gate vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=10 ad=27.84 as=33.408 pd=194.9 ps=233.88 $ 1.0 to 1.7 ns edges into 19.5 pF

* boost phase qa
* the window is ck1 low passed while side a is requested, and the nand waits for pa to be high
XMN32 window_a request_a ck1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP31 window_a request_n_a ck1_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN33 window_a request_n_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN34 window_a en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the window at once when en falls
XMN35 qa_n pa qa_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed to trip high on the main edge
XMN36 qa_mid window_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP32 qa_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to trip high on the main edge
XMP33 qa_n window_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN37 qa_drive_n qa_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP34 qa_drive_n qa_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN38 qa_drive qa_drive_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP35 qa_drive qa_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN39 qa qa_drive vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ boost edge into 1.2 pF
XMP36 qa qa_drive vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ boost edge into 1.2 pF

* main phase pb
XMN40 pb_pre en_sync pb_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN41 pb_mid request_n_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP37 pb_pre en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP38 pb_pre request_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN42 pb_gate pb_pre vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP39 pb_gate pb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN43 pb pb_gate vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=8 ad=7.83 as=9.7875 pd=56.32 ps=70.4 $ 1.0 to 1.7 ns edges into 19.5 pF
XMP40 pb pb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=10 ad=27.84 as=33.408 pd=194.9 ps=233.88 $ 1.0 to 1.7 ns edges into 19.5 pF

* boost phase qb
* the window is ck1 low passed while side b is requested, and the nand waits for pb to be high
XMN44 window_b request_b ck1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP41 window_b request_n_b ck1_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN45 window_b request_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN46 window_b en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the window at once when en falls
XMN47 qb_n pb qb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed to trip high on the main edge
XMN48 qb_mid window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP42 qb_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to trip high on the main edge
XMP43 qb_n window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN49 qb_drive_n qb_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP44 qb_drive_n qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN50 qb_drive qb_drive_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP45 qb_drive qb_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN51 qb qb_drive vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ boost edge into 1.2 pF
XMP46 qb qb_drive vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ boost edge into 1.2 pF

* wire
Cen_n en_n vss 3f
Cen_on en_on vss 3f
Cen_sync en_sync vss 8f
Cen_sync_n en_sync_n vss 5f
Ctoggle_d toggle_d vss 2f
Cck1_n ck1_n vss 8f
Cck2_n ck2_n vss 8f
Cmaster master vss 2f
Cmaster_n master_n vss 2f
Cmaster_hold master_hold vss 5f
Ccount_n count_n vss 5f
Ccount count vss 5f
Ccount_hold count_hold vss 5f
Crequest_n_a request_n_a vss 3f
Crequest_a request_a vss 3f
Cpa_pre pa_pre vss 5f
Cpa_gate pa_gate vss 15f
Cpa pa vss 40f
Cwindow_a window_a vss 3f
Cqa_n qa_n vss 3f
Cqa_drive_n qa_drive_n vss 3f
Cqa_drive qa_drive vss 5f
Cqa qa vss 20f
Crequest_n_b request_n_b vss 3f
Crequest_b request_b vss 3f
Cpb_pre pb_pre vss 5f
Cpb_gate pb_gate vss 15f
Cpb pb vss 40f
Cwindow_b window_b vss 3f
Cqb_n qb_n vss 3f
Cqb_drive_n qb_drive_n vss 3f
Cqb_drive qb_drive vss 5f
Cqb qb vss 20f

.ends clkdrv
