Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix taken into the plan and the run that covers it. Figures name their run
and netlist (schematic unless stated). A second review of the plan added cases R1 to R3.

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
     - forward_regulation, forward_pump, forward_enable
   * - 2
     - Boosted high-side gate left near h after the boost: the switch conducts from h back into a while a falls.
     - serious
     - Reset device from ga to a gated by h; qa falls before pa.
     - pump bench (rout, vth at ss_cold); regulation at ss_cold
   * - 3
     - Thin-oxide overstress of the reset device, the high-side gate and the cross-coupled pair under fast edges.
     - serious
     - Reset gated by h, body-select pairs, main edges of about 1 ns, 5 V devices where a pair exceeds 1.98 V.
     - stress rows of every bench
   * - 4
     - Disabling from regulation: stage nodes cleared long before the clamp lifts vneg, so stage-6 devices see 4.8 to 6 V.
     - serious
     - Stage-local resets tie a, b, ga and gb to their own l; a vss-to-vneg ladder holds l1 to l5 in proportion.
     - disabled bench: stress_disabled, forward_disabled
   * - 5
     - Enabling from every node at ground: a first rising edge lifts l1 to l5 above the grounded deep n-well.
     - serious
     - pa and pb rest high while disabled; resets are released before the first edge, which falls.
     - enable bench: forward_enable, stress_enable
   * - 6
     - Output resistance miscounted: a two-branch stage transfers twice a period, so 3 pF per side gives 4.17 mA of supply current.
     - serious
     - Cp about 1.5 pF per side, boost capacitors counted in the node budget, shunt sized to 800 uA.
     - supply_current, pump_rout
   * - 7
     - Start-up at ff_hot with 100 uA: the ota winds up with the shunt off and vneg overshoots to about -7 V.
     - serious
     - ota output clamped one driver threshold short of the rail, so the shunt keeps its minimum current.
     - enable bench prints ota_ctl_max; floor_startup once the model exists
   * - 8
     - Shunt gate-source unbounded with vref absent or late: I times R_g reaches 8 V.
     - moderate
     - Driver current limited so that I_max R_g stays under 1.6 V at ff_hot.
     - enable bench, both runs: stress_enable (the ratings code bounds the shunt and clamp gate-source at 1.8 V)
   * - 9
     - test_open raised without a load, or the load removed first: vneg heads for -11 V.
     - moderate
     - No hardware floor in this revision. The tester procedure must refuse the wrong order and the datasheet states it.
     - not covered yet: the tester procedure is not written (signoff/pending: tester)
   * - 10
     - CPU time: benches that need the fitted equivalent repeat the pump fit.
     - moderate
     - Short 1.5 us fits where the fit only sets the start; 260 us of simulated time budgeted at 50 s/us.
     - regulation bench fit; CPU time per bench recorded in the README
   * - 11
     - Phase margin: two non-dominant poles at 1 MHz leave 51 degrees at a 300 kHz crossover.
     - moderate
     - Crossover 50 to 200 kHz, non-dominant poles above 2 MHz.
     - phase_margin
   * - R1
     - vref late or absent: the shunt at its budgeted 800 uA can't sink the ff_hot pump, vneg settles near -5.3 V and the tap near -0.76 V, forward-biasing the tapsw junction.
     - serious
     - The shunt at its driver limit sinks the whole ff_hot pump current with vneg above -0.7 V.
     - enable bench, second run with vref held off for 3 us: forward_enable, stress_enable
   * - R2
     - Safe tester loads depend on the pump resistance under test: a fixed load pair sends a fast part to -7.1 V.
     - moderate
     - The tester raises the load with the loop closed until tap_pad reads about 0.1 V, then opens the loop and steps up.
     - not covered yet: the tester procedure is not written (signoff/pending: tester)
   * - R3
     - Raising test_tap with the loop closed adds a pole near 350 kHz in the feedback path.
     - moderate
     - The stability bench also runs with test_tap high and the tester's 5 pF on tap_pad.
     - stability bench, third pm value
