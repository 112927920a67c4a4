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
| ota | PMOS-input two-stage Miller OTA, 2 uA tail, nulling resistor, windup clamp |
| divider | 14 res_high_po units with dummies, a MIM pair across the lower leg |
| shunt | current-limited 5 V driver into a gate resistor to vneg, 5 V shunt in its own p-well, test_open switch, en-gated gate hold |
| clamp | soft clamp and main clamp lifting vneg with a time constant of 1.1 to 1.3 us when en falls |
| tapsw | transmission gate from the tap to tap_pad |

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit cb345af (later commits
changed documents, the pending list, the sign-off's time limits and how the benches print their
ratings only). All are schematic simulations
with the whole circuit on transistors: no block is drawn or extracted yet, and the model does not exist
yet. Two values in a cell are the two loads (0 and 100 uA) or the two runs of a deck. Rows marked pending
stand in `signoff/pending` with their reasons, and doc/notes records their causes and the variants run.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| vout_typical, vout (V) | -6.15 to -5.85 | -5.992 / -5.992 | -6.005 / -6.003 | -5.971 / -5.970 | met |
| vout_mismatch, 5 samples at tt (V) | -6.15 to -5.85 | -6.010 to -5.981 |  |  | met |
| load_regulation (mV) | 40 | 0.51 | 1.76 | 0.60 | met |
| residual_slope (mV/us) | stretch | -0.05 / -0.13 | 0.78 / 1.41 | 0.08 / 0.21 | printed |
| supply_current (mA) | 4 | 3.969 |  |  | met |
| phase_margin, 0 uA / 100 uA / tester (deg) | 45 | 78.7 / 81.5 / 63.8 | 79.2 / 79.4 / 69.7 | 79.0 / 81.1 / 60.2 | met |
| disabled, 100 uA in / out (mV) | +-20 | 4.1 / -2.6 | 4.0 / -2.8 | 5.2 / -2.7 | met |
| pump_rout (kohm) | 25 |  | 25.1 |  | pending |
| floor_regulation (V) | -6.5 | -5.993 | -6.008 | -5.973 | met |
| floor_pump (V) | -6.5 | -4.43 | -4.43 | -4.76 | met |
| vref_absent (V) | -0.7 | -0.47 | -0.49 | -0.20 | met |
| forward, regulation (V) | 0.1 | 0.45 | 0.33 | 0.56 | pending |
| forward, pump (V) | 0.1 | 0.88 | 0.88 | 0.81 | pending |
| forward, disabled (V) | 0.1 | 0.51 | 0.32 | 0.61 | pending |
| forward, enable (V) | 0.1 | 0.97 | 0.99 | 0.96 | pending |
| stress, regulation (share of rating) | 1.0 | 1.05 | 0.91 | 1.16 | pending |
| stress, pump | 1.0 | 1.05 | 0.93 | 1.16 | pending |
| stress, disabled | 1.0 | 1.05 | 0.92 | 1.16 | pending |
| stress, enable | 1.0 | 0.97 / 0.97 | 0.87 / 0.87 | 1.07 | pending |
| tester_rout, startup, model_agreement, floor_startup | | | | | pending: no tester or model yet |

The pump bench searched 472, 330 and 606 uA at tt, ss_cold and ff_hot. Both of its points lie where the
pump's current saturates (-4.34 and -2.27 V at ss_cold), so pump_rout there reads 25.1 kohm against 25.
Forward bias is set by the falling nodes of stage 6 dipping under the stiff output, and stress by the boost
phases, which the pump's boost capacitors pull under vss (doc/notes/clkdrv-boost-undershoot.md). Wider
boost output nfets, tried three times, brought it to 1.06 at ff_hot but put the supply current over its
row, and the stage 1 pair then set the figure, so they are not in the design. The planted fault (an order
device drawn from h to l) took the typical output to -4.27 and -4.13 V and was caught.

![vneg at tt](doc/plots/vneg_tt.png)

The plot shows vneg over the two regulation transients at tt of the CI run above, drawn by
`python3 -m maiwell.plot` from the bench's saved traces (schematic). The band is the pump's ripple of about
0.5 mV on 2 nF. `make sim` draws the same plot from a fresh run.

## Simulation cost

A whole-circuit microsecond cost 67.8 CPU-s at tt: the 100 uA regulation transient of commit 7112233, cut to
1 us, with one other simulation on the 8 cores. The budget is 75. The table gives the ngspice CPU time of each
bench's runs in the CI run above.

| Bench | Runs | Simulated per run (us) | CPU per run (min) | CPU per simulated us (s) | CPU in all (min) |
|---|---|---|---|---|---|
| regulation | 3 corners, 5 samples | 2 fit, 2 x 2 on transistors | 5.5 to 6.3 | 55 to 63 | 49.2 |
| stability | 3 corners | 2 fit, then AC | 1.6 to 1.8 | 48 to 54, fit only | 5.2 |
| disabled | 3 corners | 4.9 | 2.3 to 2.5 | 28 to 31, clocks stopped after 0.3 us | 7.2 |
| enable | 3 corners | 2 and 3 | 3.1 to 3.2 | 37 to 38 | 9.5 |
| pump | 3 corners (the tester's three 1.80 V points simulate nothing yet) | 8.4 | 8.7 to 9.3 | 62 to 66 | 27.0 |
| fault, regulation at tt | 1 | 6 | 6.2 | 62 | 6.2 |
| all | | | | | 104.3 |

The whole of `.ci/run` took 23.2 minutes on this machine's 8 cores, with nothing else running. A later clean-clone
run of commit f101489 (same circuit, later documents) ended with the same verdict in 24.0 minutes and
114 CPU-minutes of user time, with three light layout checks running beside it for part of the time. An earlier
run of the same benches, which shared the cores with three other simulations for part of its time, took
28.9 minutes and 143.7 CPU-minutes, and its longest runs (regulation 10.4, pump 10.7 CPU-minutes) set the
sign-off's time limits at twice those.

## Use

Simulate the regulated output at the typical corner (schematic) and plot vneg to `build/vneg_tt.png`:

    make sim

Run the block decks at the sign-off's three corners, or at the four crossings of doc/notes/crossings.md:

    make blocks
    make crossings

Run the tests of the measurement code and the whole sign-off, as CI does:

    make check

The sign-off is the `signoff` command, a tool that this project needs and that is installed on the
project's machines (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; pump, core and maiwell are the parents |
| benches/ | whole-circuit ngspice decks and block decks (benches/blocks/) |
| maiwell/ | command benches and measurement code in Python (ratings, fits, loop gain) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; inputs written here are in tests/cases/ |
| doc/ | design review table and design notes |
