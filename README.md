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

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit d240f5f (the
design of this revision; later commits changed documents, the pending list and the sign-off's time
limits only). All are
schematic simulations with the whole circuit on transistors: no block is drawn or extracted yet, and
the model does not exist yet. Rows marked pending stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| vout_typical, vout (V) | -6.15 to -5.85 | -6.013, -6.014 | not measured | -6.018, -6.020 | met at tt; pending |
| vout_mismatch, 5 samples (V) | -6.15 to -5.85 | -6.043 to -6.000 | | | met |
| load_regulation (mV) | 40 | 1.5 | not measured | 2.0 | pending |
| residual_slope (mV/us) | stretch | -7.0, -9.2 | not measured | -0.8, -4.0 | printed |
| supply_current (mA) | 4 | 3.43 | | | met |
| phase_margin (deg), 0 uA / 100 uA / tester | 45 | 70.9 / 74.6 / 57.4 | not measured | 62.0 / 64.5 / 43.5 | pending |
| disabled (mV), 100 uA in / out | +-20 | -5.7 / -1.0 | not measured | -3.1 / -7.9 | pending |
| pump_rout (kohm) | 25 | | 57.6 | | pending |
| floor_regulation (V) | -6.5 | -6.016 | not measured | -6.021 | pending |
| floor_pump (V) | -6.5 | -4.89 | -7.83 | -7.53 | pending |
| forward, regulation (V) | 0.1 | 0.81 | not measured | 0.81 | pending |
| forward, pump (V) | 0.1 | 0.83 | 0.70 | 0.81 | pending |
| stress, regulation (share of rating) | 1.0 | 1.92 | not measured | 1.88 | pending |
| stress, pump | 1.0 | 1.90 | 1.93 | 1.88 | pending |
| forward and stress, enabling | 0.1, 1.0 | not measured | not measured | not measured | pending |
| tester_rout, startup, model_agreement, floor_startup | | | | | pending: no tester or model yet |

The pump bench also printed its Thevenin voltage and output resistance from two loads with the loop
opened: 14.9 V and 23.9 kohm at tt, 17.6 V and 57.6 kohm at ss_cold, 13.1 V and 12.1 kohm at ff_hot. The
first-cut pump's characteristic is not a straight line, so these two-point figures depend on the loads.
The enable deck stalls its time step in the first 12 ns at tt and ss_cold (doc/notes), and its ff_hot run
was ended by hand, so no enabling figure is signed. The figures "not measured" at ss_cold are runs that the sign-off stopped at their
time limits while the first-cut pump ran away.

![vneg at tt](doc/plots/vneg_tt.png)

The plot shows vneg over the two regulation transients at tt, drawn by `python3 -m maiwell.plot` from the
regulation bench's tt run above (schematic). `make sim` draws the same plot from a fresh run.

## Simulation cost

The architecture budgets 50 CPU seconds per simulated microsecond for a whole-circuit transient and
30 minutes of CI on 8 cores. Both are missed. The table gives wall time per simulated microsecond of
each ngspice run at tt in the run above, where 8 runs shared 8 cores with up to three other simulations,
so it overstates CPU time by up to about a third. A lightly loaded regulation run at tt on the same
design (6 runs on 8 cores) took about 100 s per simulated microsecond.

| Bench | Run at tt | Simulated (us) | Wall (s) | s per us |
|---|---|---|---|---|
| regulation | pump fit | 3.0 | 840 | 280 |
| regulation | 0 uA transient | 2.0 | 417 | 209 |
| regulation | 100 uA transient | 2.0 | 442 | 221 |
| stability | pump fit | 3.0 | 453 | 151 |
| disabled | whole deck | 5.5 | 558 | 101 |
| pump | whole deck | 6.2 | 1036 | 167 |

The whole of `.ci/run` on commit d240f5f took 68 minutes on this machine (8 cores, shared with up to
three other simulations), and its enable run at ff_hot was ended by hand after 22 minutes. On commit
ded2bbc, with the same design and shorter time limits for the stability, disabled and enable benches, it
took 43 minutes with nothing else running, gave the same figures and ended SIGNOFF OPEN. The ss_cold
runs end at the sign-off's time limits because the first-cut pump runs away there, and those limits
set most of the wall time.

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
