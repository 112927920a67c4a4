# Maiwell

Maiwell is a regulated negative bias generator for the p-well of a depleted monolithic pixel sensor on
SKY130. A six-stage charge pump of cross-coupled charge-transfer switches runs at 100 MHz, half the rate of
the 200 MHz input clock, and gives about -9 to -10 V open circuit from the 1.8 V core supply. A shunt
regulator burns the excess so that the sensor p-well sits at -6.0 V, untrimmed, for sensor loads of 0 to
100 uA on 2 nF. Test pins let a wafer tester open the loop and read the divider tap, so that every pump can
be screened.

```
 ck1,ck2 --> clkdrv (divide by 2) --pa,pb,qa,qb--> pump (6 stages, pump_reset each) --+---> vneg (2 nF sensor)
   en ------^                                                                          |
                                                                                       +-- shunt <-- ota <-- tap
 vref --[R1 = 2 units]-- tap --[R2 = 12 units, feed-forward C]-- vneg   (divider)      +-- clamp <-- en low
                          |
                          +-- tapsw --> tap_pad   (test_tap)                      test_open --> shunt off
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V core supply |
| vss | ground | 0 V, substrate and every deep n-well |
| ck1, ck2 | input | complementary 200 MHz clock; the pump runs at half this rate |
| vref | input | 1.0 V reference, 100 ohm source or less |
| en | input | high: pump runs and the loop regulates; low: clocks at rest, pump nodes and vneg at ground |
| test_open | input | high: shunt held off, loop open |
| test_tap | input | high: divider tap connected to tap_pad |
| tap_pad | analog output | test pad, sees the tap through a transmission gate |
| vneg | analog output | -6.0 V to the sensor p-well |

## Blocks

| Block | Design |
|---|---|
| clkdrv | input inverters, a transmission-gate toggle flip-flop held in reset while en is low, a NAND non-overlap core with RC waits, inverter chains; pa and pb at 100 MHz with about 1.2 to 1.7 ns edges, qa and qb boost pulses of 2.2 to 2.5 ns inside the main phase |
| pump_stage, pump_stage_hv | 2.6 pF per side (a 5.2 pF MIM pair per side from stage 3 on), low-threshold cross-coupled low pair with its well at l, boosted high switch with a diode helper, gate precharged from the node and to h, 5 V gate reset gated by the opposite node, high-side well selects, disable ties gated by the reset rail |
| pump_reset | ladder segment of 5 kohm and 475 kohm with a 5 V switch across the larger part while en is low, local reset rail, order diode from l to h |
| pump | six stages, six reset blocks and 3 pF reservoirs on l1 to l5 |
| ota | PMOS-input two-stage Miller OTA, 2 uA tail, 0.25 uA bleed into each load, nulling resistor, windup clamp |
| divider | 14 res_high_po units with dummies, a MIM pair across the lower leg |
| shunt | current-limited 5 V driver into a gate resistor to vneg, 5 V shunt in its own p-well, test_open switch, en-gated gate hold |
| clamp | soft clamp and main clamp lifting vneg with a time constant of 1.1 to 1.3 us when en falls |
| tapsw | transmission gate from the tap to tap_pad |

## Layout

The regulation core (ota, divider, shunt, clamp) is drawn as one cell, core, by the klayout.db scripts in
layout/. devices.py holds the drawing functions (MOSFET, res_high_po, MIM, tap and ring, isolated p-well,
via stack), one file draws each block, and core.py places the four blocks in a row over a channel of m3
tracks, one a net, and labels the seven ports on m3. `make` writes build/gds/core.gds from source, and no
GDS is committed. `signoff run signoff/core.toml` judges it: KLayout and Magic DRC with no errors, LVS
match, extraction of capacitance, and core_vout on the extracted core with the pump as its budgeted
Thevenin source. Every whole-circuit row simulates that extracted netlist: the run folders' cells.spice
holds the `core` that Magic extracted, equal line for line to build/extracted/core.spice, and the decks
include no schematic core.

| Block | Size (um) | Drawn as |
|---|---|---|
| ota | 140.0 x 149.2 | input pair as four single 10 um fingers a side on two rows, A B B A over B A A B, in its own nwell on tail with the tap between the rows and a dummy at each row end; loads as four 5 um units a side on two rows in the same pattern, dummies at the row ends; the two bleeds in a pfet row of their own, wired to the loads over metal 4; the 60 x 60 um Miller MIM; res_high_po serpentines |
| divider | 83.3 x 153.8 | sixteen units of two 108 um segments in one row at a 2.41 um pitch, a dummy at each end, R1's units at places 4 and 11 of 14; the feed-forward MIM pair side by side; p-tap ring |
| shunt | 112.5 x 134.8 | the 5 V shunt as eight 30 um fingers and its gate devices in an isolated p-well (deep n-well on vss, p-tap ring on vneg) |
| clamp | 134.8 x 150.2 | the soft and main clamps, eight 30 um fingers each, and their gate devices in their own isolated p-well, with the gate-hold MIMs |
| core | 498.6 x 189.8 | the blocks 8 um apart over eight m3 tracks; 94,614 um2 (signoff figure core.area_um2) |

![core layout](doc/plots/core_layout.png)

`make plots` draws the plot from build/gds/core.gds with layout/plot.py. Magic extracts no p-well to
deep n-well diode, so the token well junctions that the ratings check needs stand in spice/maiwell.spice
(doc/notes/layout-well-diode.md).

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 2521f8d, which ended SIGNOFF OPEN in
36.4 minutes. Every whole-circuit row simulated the extracted core with the rest of the circuit on
schematic transistors (the sign-off's table says "schematic", as the pump and clock driver are not drawn).
Two values in a cell are the two loads (0 and 100 uA) or the two runs of a deck. Rows marked pending stand
in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| vout_typical, vout (V) | -6.15 to -5.85 | -5.993 / -5.992 | -6.000 / -5.999 | -5.978 / -5.978 | met |
| vout_mismatch, 5 samples at tt (V) | -6.15 to -5.85 | -6.028 to -5.987 |  |  | met |
| load_regulation (mV) | 40 | 0.32 | 1.24 | 0.41 | met |
| residual_slope (mV/us) | stretch | -0.10 / -0.17 | 0.98 / 1.51 | 0.21 / 0.32 | printed |
| supply_current (mA) | 4 | 3.967 |  |  | met |
| phase_margin, 0 uA / 100 uA / tester (deg) | 45 | 86.0 / 87.4 / 73.2 | 84.6 / 83.2 / 77.0 | 88.1 / 89.2 / 70.9 | met |
| disabled, 100 uA in / out (mV) | +-20 | 4.7 / -2.8 | 4.0 / -3.1 | 4.7 / -3.0 | met |
| pump_rout (kohm) | 25 |  | 25.7 |  | pending |
| tester_rout, tester_rout_1v8 at 1.80 V (%) | 10 | 2.76 | 2.27 | 2.17 | met |
| floor_regulation (V) | -6.5 | -5.993 | -6.003 | -5.980 | met |
| floor_pump (V) | -6.5 | -4.44 | -4.40 | -4.69 | met |
| vref_absent, 2.5 to 3 us into the run, 100 uA (V) | -0.7 | -0.62 | -0.51 | -0.20 | met in its window |
| floor_powerup, no load, 1.98 V and -20 C (V) | -6.5 |  |  | -6.306 | met (own row, ff_hot at -20 C) |
| startup, model (us) | 100 at ss_cold | 62.5 | 69.4 | 80.3 | met |
| floor_startup, model (V) | -6.5 | -6.352 | -6.281 | -5.980 | met |
| model_agreement (mV) | 30 | 0.51 | 5.03 | 2.07 | met |
| forward, regulation (V) | 0.1 | 0.44 | 0.33 | 0.55 | pending |
| forward, pump (V) | 0.1 | 0.89 | 0.88 | 0.81 | pending |
| forward, disabled (V) | 0.1 | 0.51 | 0.32 | 0.61 | pending |
| forward, enable (V) | 0.1 | 0.97 | 0.99 | 0.96 | pending |
| stress, regulation (share of rating) | 1.0 | 1.05 | 0.91 | 1.16 | pending |
| stress, pump | 1.0 | 1.05 | 0.92 | 1.16 | pending |
| stress, disabled | 1.0 | 1.05 | 0.91 | 1.16 | pending |
| stress, enable | 1.0 | 0.97 / 0.98 | 0.87 / 0.87 | 1.07 | pending |
| core_vout, extracted core alone (V) | -6.15 to -5.85 | -5.992 / -5.992 | -6.003 / -6.002 | -5.980 / -5.980 | met (signoff/core.toml) |
| vout_3sigma, 40 seeds at tt (V) | -6.075 to -5.925 | -6.040 to -5.947 |  |  | met (stretch) |

vref_absent reads the enable deck's second run, in which every node starts at ground, en rises at 20 ns,
vref is held at 0 V and 100 uA is forced into vneg, over 2.5 to 3 us of that run. After that window vneg
goes on falling past -0.7 V, with and without load, before it settles near ground, so the row would fail
if the whole recovery were read. While vneg is under -0.7 V the tap is more than 0.1 V under ground, on the
tap switch's nfet junction, a forward bias of the kind that forward_enable, already unmet, bounds.

The two layout checks and the planted layout fault (the input pair's well tap left out) passed: DRC and
LVS of the core, and the fault caught by DRC.

Schematic against extracted core, same benches (CI runs of commits cb345af and bcfa681, with the core as it
was before the bleeds of the ota were added; the comparison has not been repeated since):

| Figure | Corner | Schematic | Extracted | Margin to the row |
|---|---|---|---|---|
| vout at 0 / 100 uA (V) | tt | -5.992 / -5.992 | -5.992 / -5.992 | 142 mV |
| | ss_cold | -6.005 / -6.003 | -5.998 / -5.997 | 148 mV |
| | ff_hot | -5.971 / -5.970 | -5.980 / -5.980 | 120 mV |
| phase margin, worst case (deg) | tt | 63.8 | 71.2 | 26.2 |
| | ss_cold | 69.7 | 75.5 | 30.5 |
| | ff_hot | 60.2 | 68.6 | 23.6 |
| disabled, worst (mV) | tt | 4.1 | 4.7 | 15.3 |
| | ss_cold | 4.0 | 4.0 | 16.0 |
| | ff_hot | 5.2 | 4.7 | 15.3 |

No figure moved by more than its margin. The wire loads that the schematic estimated are gone from the
drawn blocks, and the extracted capacitance replaces them.

The pump bench's two points lie where the pump's current saturates at ss_cold, so pump_rout reads 25.7
kohm against 25. Forward bias is set by the falling nodes of stage 6 dipping under the stiff output, and
stress by the boost phases, which the pump's boost capacitors pull under vss
(doc/notes/clkdrv-boost-undershoot.md). Wider boost output nfets, tried three times, brought it to 1.06 at
ff_hot but put the supply current over its row, and the stage 1 pair then set the figure, so they are not
in the design.

![vneg at tt](doc/plots/vneg_tt.png)

The plot shows vneg over the two regulation transients at tt of the schematic CI run of commit cb345af, drawn
by `python3 -m maiwell.plot` from the bench's saved traces (schematic). The band is the pump's ripple of about
0.5 mV on 2 nF. `make sim` draws the same plot from a fresh run.

## Tester

maiwell/tester.py holds the wafer tester's procedure at 1.80 V. With test_open low the load is raised until
tap_pad reads about 0.1 V, test_open rises with that load held, and the load steps up. vneg is read as
7 tap_pad - 6 vref, the two open-loop points give N VDD and the output resistance, and a part fails on an
output resistance over 25 kohm or when N VDD less 100 uA times it is under 6.0 V. The procedure refuses
readings that open the loop with no load or before the search, that run out of order, that leave -6.0 to
-0.5 V with the loop open, or that pass -6.5 V. `python3 -m maiwell.tester READINGS.csv` screens a file of
readings (columns load_uA, test_open, tap_pad_V), and tests/test_tester.py checks it on synthetic parts with
known answers and on refused files.

The pump bench hands its own tap_pad readings to the same procedure and prints rout_tester, nvdd_tester and
tester_error against its fit from vneg. Its search ramps the load with the loop closed and stops the ramp
when tap_pad first reads 0.1 V. tap_pad goes on rising while that load settles (doc/design_review.rst,
finding 28), so the search ends at the first open-loop reading's vneg in the table below rather than at
0.1 V. Each open-loop reading is the average over the last 0.4 us of a 3 us window after its load step,
with 20 pF on vneg. The pump bench runs at the three 1.80 V points of the clean-clone CI run of commit
2521f8d gave these figures (extracted core):

| Point | Search load (uA) | vneg, first open-loop reading (V) | rout, bench / tester (kohm) | Intercept, bench / tester (V) | tester_error (%) | Verdict |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 474 | -4.39 | 19.27 / 18.74 | 13.53 / 13.28 | 2.76 | pass |
| ss, 1.80 V, -20 C | 424 | -4.14 | 25.39 / 24.82 | 14.91 / 14.67 | 2.27 | pass |
| ff, 1.80 V, 85 C | 517 | -4.58 | 11.66 / 11.40 | 10.60 / 10.47 | 2.17 | pass |

The readings sit where the pump's current saturates, so the output resistance that the procedure reads
rises steeply with the load at which the search ends and with the time each reading is given after its
step. A search that ends elsewhere in the 0.05 to 0.3 V that the tester code accepts reads another
resistance, which the table does not cover. At the table's own search load the slow part at -20 C, read once
its second load has settled, fails the 25 kohm flag, so its verdict holds only for readings 3 us after
each step on 20 pF. On a wafer the sensor's 2 nF is on the chip and the readings settle.

The line through the two readings also meets zero load well above the open-circuit voltage (9.4 V at tt on
the pump load line of the datasheet). The tester's N VDD is that intercept, and its check of vneg at 100 uA
is optimistic by about 3 V (doc/design_review.rst, finding 32). The output resistance flag is the screen
that tester_rout bounds.

## Model

model/maiwell.sv is a real-number SystemVerilog model of the regulated output, integrated in fixed steps of
5 ns (Verilator --timing). Its equations, with every parameter a module parameter set by Verilator -G:

| Part | Equation |
|---|---|
| pump | Thevenin source: vneg_open = -vth_fit with en high, 0 V with en low, behind rout_fit |
| divider | tap = vref + (vneg - vref) * divider_ratio, current (vref - vneg) / divider_resistance into vneg |
| ota | rate = 2 pi ota_gbw (tap - ota_offset - (miller - middle) / ota_gain), limited to +-ota_slew; the Miller state integrates rate between ota_low and ota_high; ctl = miller + rate / (2 pi ota_zero), clamped alike |
| shunt | gm (threshold - ctl), from 0 to its driver limit, while en is high and vneg is under vss |
| sensor | 2 nF, 100 uA into vneg when the load input is high |

The ota's zero is the nulling resistor's: with the pole alone the model's loop had 13 degrees of margin
and rang (doc/notes/model-ota-zero.md). Its ports are one input vector (en, load) and one output vector,
vneg as a signed code of 1 mV, since vlnggen reorders ports. model/maiwell.sp runs it through d_cosim
(adc_bridge in, dac_bridge out, the code summed back to volts), from every node at ground with en rising at
20 ns.

`python3 -m maiwell.model` is the model bench (signoff/maiwell.toml), run as a command bench with the core
extracted. At each corner it runs the core
alone with vneg forced, as the fixture drives it (vref 1.0 V through 100 ohm, en high, test_open low): a
coarse and a fine DC sweep give the divider, the ota's gain, offset and clamp levels and the shunt's line
and limit; an AC run at 80% of the ota's swing gives its gain-bandwidth and zero; a step of vneg by -1.4 V
gives its slew rate over 1 to 4 us. The pump fit of the regulation bench gives vth_fit and rout_fit. The
extraction functions are in maiwell/extraction.py. The bench compiles the model with these figures, runs its
start-up for 400 us and the whole circuit at 100 uA as the regulation bench does (the last 0.5 us of 2 us on
transistors), and prints every parameter and startup, vout_min, vout_model, vout_tran and model_error.

Two d_cosim traps are handled in the bench: the installed Verilator shim frees its context at setup, so the
model never advanced (doc/notes/model-dcosim-context.md), and vlnggen names the library only after a
source ending in .v (doc/notes/model-vlnggen-name.md).

The figures below come from `signoff sim signoff/maiwell.toml model` runs at each corner on commit 2521f8d,
three at a time on the 8 cores, not from a CI run (model for the model's figures, extracted core for
vout_tran and the block runs).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth_fit (V), rout_fit (kohm) | 9.205, 9.817 | 7.768, 8.477 | 9.748, 7.843 |
| divider_ratio, divider_resistance (kohm) | 0.14298, 704.3 | 0.14300, 583.3 | 0.14296, 834.9 |
| ota_gain (DC, 20 to 80% of the swing), ota_ac_gain | 2586, 552 | 1138, 400 | 5063, 751 |
| ota_offset (mV) | 0.047 | -1.707 | 2.023 |
| ota_gbw, ota_zero (kHz) | 23.14, 11.04 | 26.54, 16.16 | 19.62, 7.93 |
| ota_slew (V/us) | 0.0367 | 0.0207 | 0.0240 |
| ota_low, ota_high (V) | 0.0068, 0.893 | 0.0060, 0.581 | 0.0078, 1.234 |
| shunt_gm (mA/V), shunt_threshold (V), shunt_limit (mA) | 4.860, 0.799, 2.731 | 4.991, 0.498, 2.499 | 4.436, 1.124, 2.798 |
| startup (us) | 62.51 | 69.36 | 80.34 |
| vout_min (V) | -6.352 | -6.281 | -5.980 |
| vout_model, vout_tran (V) | -5.993, -5.9925 | -6.004, -5.999 | -5.980, -5.9779 |
| model_error (mV) | 0.51 | 5.03 | 2.07 |
| CPU of the pump fit and of the transistors (s) | 102 and 190 | 94 and 167 | 102 and 174 |

The model's dip is deeper than the core's at tt and ss_cold but shallower at ff_hot. The extracted core alone,
with each corner's fitted pump following a 100 ns supply ramp, 2 nF and 100 uA (a deck run by hand, not a
bench), reaches -5.998, -6.002 and -6.128 V at tt, ss_cold and ff_hot. The Miller charge clamp's release is
not modelled (doc/notes/model-startup-windup.md).

`make model-startup` and `make model-load-step` draw the model's start-up and a load step from 0 to 100 uA
and back at the three corners to doc/plots/model_startup.png and doc/plots/model_load_step.png
(maiwell/modelplot.py), with the parameters of each corner's model bench run under build/model-runs/, which
they run with `signoff sim` where it is missing (MODEL_RUNS= points them at other runs).

![model start-up](doc/plots/model_startup.png)

![model load step](doc/plots/model_load_step.png)

In the load step the model's vneg rises by 55, 62 and 52 mV (tt, ss_cold, ff_hot) when 100 uA is switched
on and falls by 54, 62 and 51 mV when it is switched off, and comes back within 1 mV of its settled value in
74 and 70 us at tt, 42 and 38 us at ss_cold and 75 and 69 us at ff_hot, the slow tail of the mode near the
ota's zero. The settled output moves by under 1.5 mV with the load, as on transistors.

The CPU times above are ngspice's transient times with two other model runs and three stability runs on
the 8 cores; the block runs of the core take about 15 s, the model's compile about 10 s and its 400 us run
under a second.

The planted fault hv_pair_halved (tests/faults/hv_pair_halved.patch) draws the series MIM pairs of stages
3 to 6 at the single capacitor's size. In a `signoff sim` run of the model bench at ss_cold with the patch
applied, the fitted pump fell from 7.77 to 6.70 V, start-up took 90.6 us, the model settled at -5.69 V and the
transistors at -5.55 V, and model_error read 135.5 mV against 30. In the clean-clone CI run of commit 2521f8d
the faults group passed with both planted circuit faults.

## Simulation cost

The whole circuit misses its CPU budget with the core extracted. The clean-clone run of `.ci/run` on commit
2521f8d ended SIGNOFF OPEN in 36.4 minutes and 228 CPU-minutes of user time on this machine's 8 cores (spec
group 1651 s, faults 507 s), against CI's aim of 30 minutes and about 180 CPU-minutes (so that a 2-core
machine stays inside CI's 120 minutes).

| Bench | Runs | Simulated per run (us) | CPU per run (min) | CPU per simulated us (s) | CPU in all (min) |
|---|---|---|---|---|---|
| pump | 3 corners and the 1.80 V points at ss and ff | 8.4 | 14.5 to 15.5 | 104 to 111 | 75 |
| regulation | 3 corners, 5 samples | 2 fit, 2 x 2 on transistors | 7.5 to 8.6 | 51 fit, 95 to 99 at tt | 65 |
| enable | 3 corners | 2 and 3 | 4.8 to 5.2 | | 15 |
| disabled | 3 corners | 4.9, clocks stopped after 0.3 us | 2.7 to 3.0 | | 8 |
| stability | 3 corners | 2 fit, then AC | 1.5 to 1.8 | fit only | 5 |
| model | 3 corners | 2 fit, block runs, 2 on transistors, model | 4.6 to 5.4 | | 15 |
| powerup | ff_hot at -20 C | 2 fit, 60 with the pump as its equivalent | 1.9 | 0.07 after the fit | 2 |
| loopdc | tt, 40 samples | DC | not read | | |
| faults | the rows vout_typical and model_agreement, patched copies | as above | | | 8.5 minutes of wall time |

The figures are ngspice's analysis times in the run folders of that CI run. They add up to about 185
CPU-minutes without the faults. The sign-off runs the pump bench once at tt, since the tester_rout row holds
tt at its own 1.80 V and tester_rout_1v8 the slow and fast corners at vdd = 1.8.

The extracted core first held 190 MOSFETs, 439 resistor segments and 1,459 capacitors, against 49 devices in
the schematic core, and doubled the cost. It now holds 108 MOSFETs, 317 segments and 1,089 capacitors: a 1 us
slice of the 0 uA regulation deck at tt, run two at a time, took 124 CPU-s against 155 with the first drawing
(doc/notes/layout-finger-count.md). The schematic core ran the same slice in half that. trtol is 12, which
took 14% off the same slice (doc/notes/bench-truncation-tolerance.md). In the clocked decks the clock edges
set the steps: a 1 ns step limit took only 4% off a regulation slice, and was kept for the disabled deck
alone. Listing the pump bench first in the configuration did not make the sign-off start its runs first. The
time limits are at least twice the longest runs measured so far (pump 60, regulation 30, enable 30, disabled
10, stability 6, loopdc 1, model 23, powerup 6 minutes). The budget stays an open item in signoff/pending.

## Use

Simulate the regulated output at the typical corner (extracted core) and plot vneg to `build/vneg_tt.png`:

    make sim

Run the block decks at the sign-off's three corners, or at the four crossings of doc/notes/crossings.md:

    make blocks
    make crossings

Draw and judge the core alone (DRC, LVS, extraction and core_vout take about 15 s):

    make build/gds/core.gds
    signoff run signoff/core.toml

Draw the model's start-up and load step at the three corners (the model bench runs where its parameters are
missing, about 10 CPU-minutes a corner):

    make model-startup
    make model-load-step

Draw the datasheet's other curves: the loop gain at the three corners and the output noise estimate from the
stability bench's runs (about 8 CPU-minutes), the pump load line on schematic transistors (about 26) and the
disable transient at tt (about 7):

    make loop-curves
    make noise
    make pump-load-line
    make disable-curve

Run the tests of the measurement code and the whole sign-off, as CI does:

    make check

The sign-off is the `signoff` command, a tool that this project needs and that is installed on the
project's machines (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; pump, core and maiwell are the parents |
| layout/ | klayout.db scripts that draw the core, and the plot script |
| benches/ | whole-circuit ngspice decks and block decks (benches/blocks/) |
| maiwell/ | command benches and measurement code in Python (ratings, fits, loop gain, model parameters, tester procedure) |
| model/ | the real-number SystemVerilog model and its d_cosim deck |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; inputs written here are in tests/cases/ |
| doc/ | datasheet, design review table, design notes and the committed plots |
