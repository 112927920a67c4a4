Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix taken into the plan and the run that covers it. Figures are schematic and come from
the whole CI run of commit d240f5f unless a block deck is named. A second review of the plan added cases R1 to R3.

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
     - Own row vref_absent (vneg above -0.7 V) and the enable bench's second run. Not covered in CI yet, as the deck stalls. The core block deck with the pump as an 11.9 V, 7.2 kohm equivalent gives -0.52 V at ff_hot, and the shunt sinks 1.68 mA at -0.7 V.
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
