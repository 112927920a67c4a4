# Maiwell

Maiwell is a regulated negative bias generator for the p-well of a depleted monolithic pixel sensor on
SKY130. A six-stage charge pump of cross-coupled charge-transfer switches produces about -10 V open circuit
from the 1.8 V core supply, and a shunt regulator burns the excess so that the sensor p-well sits at
-6.0 V, untrimmed, for sensor loads of 0 to 100 uA on 2 nF. Test pins let a wafer tester open the loop and
read the divider tap, so that every pump can be screened.

```
 ck1,ck2 --> clkdrv --pa,pb,qa,qb--> pump (6 stages, pump_reset each) --+---> vneg (2 nF sensor)
   en ------^                                                           |
                                                                        +-- shunt <-- ota <-- tap
 vref --[R1 = 2 units]-- tap --[R2 = 12 units]-- vneg   (divider)       +-- clamp <-- en low
                          |
                          +-- tapsw --> tap_pad   (test_tap)       test_open --> shunt off
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V core supply |
| vss | ground | 0 V, substrate and every deep n-well |
| ck1, ck2 | input | complementary 200 MHz clock |
| vref | input | 1.0 V reference, 100 ohm source or less |
| en | input | high: pump runs and the loop regulates; low: clocks at rest, pump nodes and vneg at ground |
| test_open | input | high: shunt held off, loop open |
| test_tap | input | high: divider tap connected to tap_pad |
| tap_pad | analog output | test pad, sees the tap through a transmission gate |
| vneg | analog output | -6.0 V to the sensor p-well |

## Results

RESULTS_TABLE

## Use

Simulate the regulated output at the typical corner (schematic) and plot vneg to `build/vneg_tt.png`:

    make sim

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
