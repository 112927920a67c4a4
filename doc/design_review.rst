Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix taken into the plan and the run that covers it. Figures are schematic and come from
the whole CI run of commit d240f5f, the first cut, unless a block deck is named. A second review of the plan added
cases R1 to R3. The revision's own findings and figures follow in the second table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switch p-wells tied to l: a node entering its low phase sits below its own well by the transfer step (0.18 to 0.64 V), and the n+/p-well/deep n-well stack injects.
     - serious
     - Each switch's own p-well is tied to the lower of its channel terminals by a body-select pair.
     - forward_regulation, forward_pump, forward_enable. Not met: 0.81 V at tt in regulation and 0.83 V in the pump bench (commit d240f5f). The first-cut pump uses one select per well, so the fix is not in place yet.
   * - 2
     - Boosted high-side gate left near h after the boost: the switch conducts from h back into a while a falls.
     - serious
     - Reset device from ga to a gated by h; qa falls before pa.
     - pump bench at ss_cold gave 57.6 kohm and 17.6 V, and regulation at ss_cold did not finish. The reverse charge per cycle is not printed yet, because no probe of the high-side current was found that balances the stage's charge.
   * - 3
     - Thin-oxide overstress of the reset device, the high-side gate and the cross-coupled pair under fast edges.
     - serious
     - Reset gated by h, body-select pairs, main edges of about 1 ns, 5 V devices where a pair exceeds 1.98 V.
     - stress rows of every bench. Not met: 1.92 of rating at tt in regulation, from low-side switch wells that drift down.
   * - 4
     - Disabling from regulation: stage nodes cleared long before the clamp lifts vneg, so stage-6 devices see 4.8 to 6 V.
     - serious
     - Stage-local resets tie a, b, ga and gb to their own l; a vss-to-vneg ladder holds l1 to l5 in proportion.
     - disabled bench. Not met: stress 1.91 at tt and 2.31 at ff_hot, forward 0.80 V.
   * - 5
     - Enabling from every node at ground: a first rising edge lifts l1 to l5 above the grounded deep n-well.
     - serious
     - pa and pb rest high while disabled; resets are released before the first edge, which falls.
     - enable bench. Not covered yet: the deck stalls its time step within 12 ns at tt and ss_cold.
   * - 6
     - Output resistance miscounted: a two-branch stage transfers twice a period, so 3 pF per side gives 4.17 mA of supply current.
     - serious
     - Cp about 1.5 pF per side, boost capacitors counted in the node budget, shunt sized to 800 uA.
     - supply_current met at 3.43 mA (tt). pump_rout missed at 57.6 kohm (ss_cold).
   * - 7
     - Start-up at ff_hot with 100 uA: the ota winds up with the shunt off and vneg overshoots to about -7 V.
     - serious
     - ota output clamped one driver threshold short of the rail, so the shunt keeps its minimum current.
     - The enable bench prints ota_ctl_max but stalls. The ota block deck gives the clamp at 0.89 V under vdd at tt, where the shunt keeps 20 uA. floor_startup waits for the model.
   * - 8
     - Shunt gate-source unbounded with vref absent or late: I times R_g reaches 8 V.
     - moderate
     - Driver current limited so that I_max R_g stays under 1.6 V at ff_hot.
     - enable bench, both runs, through stress_enable (the ratings code bounds the shunt and clamp gate-source at 1.8 V). Not covered in CI yet, as the deck stalls. The shunt block deck gives 1.36 to 1.40 V of gate drive at the limit over the corners.
   * - 9
     - test_open raised without a load, or the load removed first: vneg heads for -11 V.
     - moderate
     - No hardware floor in this revision. The tester procedure must refuse the wrong order and the datasheet states it.
     - not covered yet: the tester procedure is not written (signoff/pending: tester)
   * - 10
     - CPU time: benches that need the fitted equivalent repeat the pump fit.
     - moderate
     - Short 1.5 us fits where the fit only sets the start; 260 us of simulated time budgeted at 50 s/us.
     - The regulation bench fits the pump in 2 x 1.5 us. CPU time per bench is recorded in the README, and the budget is missed by a factor of 2 to 4.
   * - 11
     - Phase margin: two non-dominant poles at 1 MHz leave 51 degrees at a 300 kHz crossover.
     - moderate
     - Crossover 50 to 200 kHz, non-dominant poles above 2 MHz.
     - phase_margin: 70.9 / 74.6 degrees at tt and 62.0 / 64.5 at ff_hot (0 / 100 uA), crossover 77 to 140 kHz. ss_cold is not measured yet.
   * - R1
     - vref late or absent: the shunt at its budgeted 800 uA can't sink the ff_hot pump, vneg settles near -5.3 V and the tap near -0.76 V, forward-biasing the tapsw junction.
     - serious
     - The shunt at its driver limit sinks the whole ff_hot pump current with vneg above -0.7 V.
     - Own row vref_absent (vneg above -0.7 V), the enable bench's second run: -0.47 V at tt and -0.49 V at ss_cold (sim, commit 73915ab). The ota first slewed too slowly from its windup clamp and vneg reached -0.78 V at tt (core-vref-absent-slew). The row reads 2.5 to 3 us into the run (en rises at 20 ns), which ends before the lowest point: later vneg falls past -0.7 V, with and without load, before it settles near ground.
   * - R2
     - Safe tester loads depend on the pump resistance under test: a fixed load pair sends a fast part to -7.1 V.
     - moderate
     - The tester raises the load with the loop closed until tap_pad reads about 0.1 V, then opens the loop and steps up.
     - not covered yet: the tester procedure is not written (signoff/pending: tester)
   * - R3
     - Raising test_tap with the loop closed adds a pole near 350 kHz in the feedback path.
     - moderate
     - The stability bench also runs with test_tap high and the tester's 5 pF on tap_pad.
     - stability bench, third pm value. Missed at ff_hot: 43.5 degrees (57.4 at tt). A feed-forward capacitor across the divider's lower leg gave 63 degrees in block decks, but it worsened a shunt junction on release and is not in this revision.

Revision to a 100 MHz pump
--------------------------

The first cut failed at ss_cold and on device stress, and the plan was revised: the pump at half the input
rate, a 5 V gate reset gated by the opposite node, a high side that conducts from the rising edge, wells that
follow both ways and a ladder stiff while disabled. One reviewer who had no part in the revision worked the
cases below. Figures are schematic. A run named "CI" is the whole CI run of commit cb345af recorded in the
README; "sim" is `signoff sim` of one bench at one corner on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A 1 Mohm resistor in series with tap_pad, to hide the tester's 5 pF from the loop, puts the reading behind 5.5 us, so a 3 us load step reads about 58% low.
     - serious
     - No series resistor. A feed-forward capacitor pair across the divider's lower leg, with the shunt's replica junction held reverse-biased by an en-gated hold when en falls.
     - phase_margin, tester case: 60.2 deg at ff_hot, 63.8 at tt, 69.7 at ss_cold (CI). The pad settles to within 0.28% of its final value 3 us after a step (tapsw_tb, three corners). tester_rout waits for the tester procedure (signoff/pending).
   * - 13
     - Disabling with a 300 kohm ladder while the clamp lifts vneg in 0.2 us leaves vneg 2.0 V above l5.
     - serious
     - The clamp lifts vneg through a slow soft path and a main device behind 1 Mohm and 0.5 pF, a time constant of 1.1 to 1.3 us after a 0.5 us delay (core_disable_tb). The disabled ladder was made stiffer still, about 7 kohm a segment, because 300 kohm let vneg pass l5 by 0.25 V.
     - disabled row met at every corner, within 5.2 mV (CI). vneg stays under l5 in pump_disable_tb at tt and ff_hot and passes it by 0.12 V at ss_cold. forward_disabled and stress_disabled are missed (signoff/pending).
   * - 14
     - Stage 3's single MIM holds 4.98 to 5.2 V when en falls at ff_hot.
     - serious
     - Series MIM pairs from stage 3 on, and on the l-node reservoirs of l3 to l5.
     - stress_disabled: the worst pair in every disabled run is the boost output pfet of the clock driver, not a capacitor (CI).
   * - 15
     - A well tie gated by the opposite node stays on while its node starts to rise and drags the well 0.19 V above l.
     - serious
     - Low-side wells tied to l, with the dip under l kept small by 3 pF reservoirs on every internal l node. Each high-side well tied to its node by a 5 V select gated by the opposite node, helped by a low-threshold select gated by h, and held under its boosted gate by a select from the gate.
     - forward_regulation and forward_pump, missed (signoff/pending): the falling node of stage 6 dips 0.15 to 0.29 V under the stiff output in pump_tb, and the high side sits 0.10 to 0.15 V forward. Attempts are recorded in pump-well-select, pump-gate-well-lag and pump-edge-dip.
   * - 16
     - Once en is high the 3 Mohm ladder cannot stop l2 rising above l1 during start-up.
     - moderate
     - A low-threshold 20 um diode from l to h in every stage.
     - enable bench, all corners (CI). l still rises up to 0.56 V over h at the first edges (pump_enable_tb, tt), and no stage loses its order: the regulation runs at every corner hold -5.970 to -6.005 V (CI).
   * - 17
     - Start-up budget: 9.0 V and 16 kohm give 64 us at ss_cold; 8.7 V fails the 100 us row above 18 kohm.
     - moderate
     - Gate precharged to h through a device gated by the node, which lifted the slow corner from about 140 uA to about 270 uA at -6.0 V (pump_tb, 3 pF sides).
     - pump_rout 25.1 kohm at ss_cold (CI), just over the 25 kohm row, because the searched loads sit where the pump's current saturates (-4.34 and -2.27 V). The start-up row waits for the model.
   * - 18
     - Simulation cost: the clock driver still switches at 200 MHz, so a whole-circuit microsecond costs about 75 CPU-s rather than 50.
     - moderate
     - Pump at 100 MHz, well diodes at a token area of 1e-6 (the kit model's series resistance had stalled and slowed every deck), KLU, ratings and figures from short windows.
     - 67.8 CPU-s per whole-circuit microsecond at tt; the whole CI run took 104 CPU-minutes and 23 minutes on 8 cores (README cost table).

Drawn core
----------

The core was drawn, extracted and put back into every whole-circuit row. The cases below were met while
doing so. "core" is `signoff run signoff/core.toml`, and "CI" the clean-clone run of commit ad2067d
recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Magic extracts no p-well to deep n-well diode, so the schematic's token well diodes of the shunt and clamp fail LVS.
     - moderate
     - The two token junctions moved to spice/maiwell.spice, so the forward-bias check still sees the wells in every whole-circuit deck (doc/notes/layout-well-diode.md).
     - lvs (core, CI); forward rows of every whole-circuit bench (CI).
   * - 20
     - Extraction names drain and source by geometry, and a soft clamp finger came with them exchanged, so the own 1.8 V gate-source bound was judged against the wrong end: stress 3.21 at tt.
     - serious
     - The ratings code takes an nfet's source as its lower end at each time point and a pfet's as its higher (doc/notes/ratings-extracted-orientation.md).
     - tests/test_ratings.py (a thick nfet and pfet drawn both ways round); stress rows of every bench (CI).
   * - 21
     - In the flat extracted core the stability probe can't find the shunt instance, and an extracted core that held no shunt or clamp gate net would silently lose the own gate bound.
     - moderate
     - The probe moves the gate of every device on ctl whose other nodes lie in the shunt; the ratings code fails when a core holds no device for the own bound.
     - tests/test_stability.py and tests/test_ratings.py; phase_margin at every corner (CI).
   * - 22
     - Layout rules met while drawing: contacts off the 5 nm grid, rpm spacing between resistor blocks, Metal3 beside the Miller MIM's bottom plate.
     - minor
     - doc/notes/layout-ota-tap-grid.md, layout-ota-rpm-spacing.md, layout-ota-mim-metal3.md.
     - drc (core, CI): no KLayout or Magic error.
   * - 23
     - A clamp layout committed mid-edit stopped CI after 7 s on an LVS mismatch.
     - moderate
     - The matching version restored (doc/notes/layout-clamp-ci-lvs.md).
     - lvs (core, CI).
   * - 24
     - A layout slip: the n-tap of the input pair's well left out with its metal strap still drawn.
     - serious
     - Planted as tests/faults/pair_well_tap_dropped.patch.
     - faults (core, CI): caught by drc.
   * - 25
     - With every finger extracted as its own MOSFET, the resistors as short serpentine legs and their caps, the whole-circuit benches cost twice the schematic's, and CI took 43.3 minutes and 206 CPU-minutes against 30 and about 180.
     - serious
     - Fewer, wider fingers in the shunt, clamp and ota arrays with the same W, L and centroids, and longer resistor legs in the shunt and clamp (doc/notes/layout-finger-count.md). trtol 12 in place of 7 (doc/notes/bench-truncation-tolerance.md). Device bypass was tried and rejected (doc/notes/bench-device-bypass.md). The cost is still over its budget and stands in signoff/pending.
     - The README's cost table, from the clean-clone CI run of commit bcfa681.
   * - 26
     - The ota's pair drawn as single 10 um fingers left the lower row 23.7 um from its well tap (LU.3).
     - minor
     - The tap runs between the two rows (doc/notes/layout-ota-pair-tap-distance.md).
     - drc (core, CI).
   * - 27
     - A tester that opens the loop before forcing a load drives vneg towards -11 V and overstresses the shunt, clamp and last MIM pairs, as this revision has no hardware floor.
     - serious
     - The tester procedure refuses that order, readings out of order or range and any reading past -6.5 V, and the datasheet states the order.
     - tests/test_tester.py; tester_rout at the three 1.80 V points (2.8, 2.3 and 2.2% in signoff sim runs of commit 49f1adb, met in the harness's CI run of that commit).
   * - 28
     - The pump bench's search, a continuous load ramp, carries tap_pad on to 0.22 V at tt after it stops at 0.1 V, outside the procedure's first window of 0.05 to 0.2 V.
     - minor
     - The window is 0.05 to 0.3 V; from 0.3 V a step of a quarter still keeps vneg under -0.5 V for parts of 7 to 25 kohm.
     - tests/test_tester.py (the bench's readings from a synthetic waveform); pump bench (CI).
   * - 29
     - The model's start-up is slower than the extracted core's and its dip differs by corner (ff_hot: core -6.254 V, model -5.982 V), since the Miller charge clamp's release is not modelled, so floor_startup from the model is not a bound on the core.
     - moderate
     - None yet; a back-calculation variant was tried and not kept (doc/notes/model-startup-windup.md).
     - model bench (CI): startup, model_agreement and floor_startup.
   * - 30
     - ngspice's Verilator shim frees its context at setup, so a d_cosim model never advances; vlnggen names the library only for a source ending in .v.
     - serious
     - The model bench builds from a copy of the shim that keeps the context, and compiles through a link named maiwell.v (doc/notes/model-dcosim-context.md, model-vlnggen-name.md).
     - model bench (CI); tests/test_model.py.
   * - 31
     - A pump slip that the model should show: the series MIM pairs of stages 3 to 6 drawn at the single capacitor's size, so each pair makes 1.3 pF.
     - serious
     - Planted as tests/faults/hv_pair_halved.patch, aimed at model_agreement.
     - faults (CI, passed in the harness's run of commit 49f1adb): model_error 135.5 mV at ss_cold in a signoff sim run with the patch.
   * - 32
     - The tester's open-loop loads (424 to 645 uA at 1.80 V) lie where the pump's current saturates, so the line through its two readings meets zero load at 13.2 V at tt (14.7 V at ss, 10.4 V at ff) against 9.4 V open circuit on the pump load line, and its check of vneg at 100 uA is optimistic by about 3 V.
     - moderate
     - None in this revision: with the loop open, vneg must stay between -6.0 and -0.5 V, which at 1.80 V needs loads of 380 uA or more. The output resistance flag, which tester_rout bounds, is the screen, and the datasheet calls the intercept what it is.
     - pump bench at the 1.80 V points (nvdd_tester and vth against the stability bench's vth_fit).
   * - 33
     - The output noise, estimated by .noise at the operating point with the pump as its equivalent, is about 1 mV rms from 10 Hz to 10 MHz at tt, set by the ota's output devices XM9 and XM10 (69% of the power at 1 kHz). The pump's own noise is not in the estimate.
     - moderate
     - None: no row of the specification bounds it. It stands in the datasheet for the sensor's designers.
     - make noise (estimate, extracted core, tt).
   * - 39
     - Power-up with no load at ff, 1.98 V, -20 C: the pair starves one load, so the ota answers 3 us late and vneg reaches -6.58 V.
     - moderate
     - A 0.25 uA bleed into each load (doc/notes/core-powerup-overshoot.md).
     - floor_powerup, own row.
