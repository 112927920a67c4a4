# Maiwell datasheet

Maiwell is a regulated negative bias generator for the p-well of a depleted monolithic pixel sensor on SKY130.
A six-stage negative charge pump of cross-coupled charge-transfer switches, clocked at 100 MHz from a 200 MHz
two-phase input, gives about -9.4 V open circuit at tt from the 1.8 V core supply. A shunt regulator sinks the
excess, so that the sensor p-well sits at -6.0 V untrimmed for loads of 0 to 100 uA on the sensor's 2 nF. The
output is set by a res_high_po divider from a 1.0 V reference, tapped at ground, and an OTA that holds the tap
at 0 V. Two test pins let a wafer tester open the loop and read the tap, so that every pump can be screened.

## Block diagram

```
 ck1,ck2 --> clkdrv (divide by 2) --pa,pb,qa,qb--> pump (6 stages) --+---> vneg (2 nF sensor)
   en ------^                                                        |
                                                                     +-- shunt <-- ota <-- tap
 vref --[2 units]-- tap --[12 units, feed-forward C]-- vneg          +-- clamp <-- en low
                     |
                     +-- tapsw --> tap_pad (test_tap)       test_open --> shunt off
```

## Pins

| Pin | Type | Function |
|---|---|---|
| vdd | supply | core supply |
| vss | ground | ground, substrate and every deep n-well |
| ck1, ck2 | input | complementary 200 MHz clock |
| vref | input | 1.0 V reference, source impedance 100 ohm or less |
| en | input | high: pump and loop run; low: clocks at rest, clamp on, vneg at ground |
| test_open | input | high: shunt held off, loop open |
| test_tap | input | high: divider tap connected to tap_pad |
| tap_pad | analog output | the tap through a transmission gate, 0 to 0.8 V |
| vneg | analog output | -6.0 V to the sensor p-well |

## Absolute ratings

| Element | Rating |
|---|---|
| vdd | 1.98 V |
| vneg | -6.5 V at most negative, in every state |
| nfet_01v8, pfet_01v8, any pair of terminals | 1.98 V |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | gate to source or body 5.5 V, drain to source or body 10.5 V |
| shunt and clamp gate to source | 1.8 V |
| cap_mim_m3_1 | 5.0 V |
| res_high_po unit | 5.0 V end to end |
| well and source or drain junctions | 10 V reverse, 0.1 V forward |

With test_open high and no load forced, vneg runs towards -11 V and the shunt, the clamp and the last pump
capacitors are overstressed. This revision has no hardware floor for that case: a load must be forced before
test_open rises.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock | | 200 | | MHz |
| vref | | 1.0 | | V |
| Load on vneg | 0 | | 100 | uA |
| Sensor capacitance | | 2 | | nF |

## Electrical characteristics

Figures come from the clean-clone CI run of commit 2521f8d (`.ci/run`, which runs `signoff run` on
signoff/maiwell.toml and signoff/core.toml) at the corners tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors low) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors high), and the 5-sample
mismatch run at tt, unless the Run column names another. Every whole-circuit figure simulates the extracted
core (ota, divider, shunt, clamp drawn and extracted by Magic) with the clock driver and pump on schematic
transistors.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output voltage | 0 and 100 uA, all corners | -6.000 | -5.993 | -5.978 | V | regulation, extracted core |
| Output voltage, mismatch | 0 and 100 uA, 5 samples at tt | -6.028 | | -5.987 | V | regulation, extracted core |
| Output voltage, 3 sigma | 100 uA, 40 seeds at tt, DC loop | -6.040 | | -5.947 | V | loopdc, extracted core |
| Load regulation | 0 to 100 uA | 0.32 | 0.32 | 1.24 | mV | regulation, extracted core |
| Supply current | 100 uA load, tt | | 3.967 | | mA | regulation, extracted core |
| Phase margin | 0 and 100 uA, 2 nF, and the tester's load | 70.9 | 73.2 | 89.2 | deg | stability, extracted core |
| Loop gain at 10 Hz | 0 and 100 uA, 2 nF | 52.9 | 59.5 | 59.9 | dB | `make loop-curves`, extracted core |
| Unity-gain frequency | 0 and 100 uA, 2 nF | 32.1 | 92.8 | 123 | kHz | `make loop-curves`, extracted core |
| Disabled output | en low, 100 uA forced either way | -3.1 | | 4.7 | mV | disabled, extracted core |
| Pump output resistance | open loop, ss_cold | | 25.7 | | kohm | pump, extracted core |
| Tester's output resistance against the pump bench | 1.80 V, tt, ss and ff | 2.2 | 2.8 | 2.8 | % | pump, extracted core |
| Most negative output | regulating | -6.003 | | | V | regulation, extracted core |
| Most negative output | loop opened under load | -4.69 | | | V | pump, extracted core |
| Most negative output, power-up | every node at ground, no load, ff, 1.98 V, -20 C | -6.306 | | | V | powerup, extracted core |
| Output with vref at 0 V | every node at ground, en rising at 20 ns, 100 uA, lowest from 2.5 to 3 us | -0.62 | | | V | enable, extracted core |
| Core output, budgeted pump source | 0 and 100 uA | -6.003 | -5.992 | -5.980 | V | coreloop, extracted core alone |
| Start-up to within 1% | from ground, 2 nF, 100 uA | 62.5 | 62.5 | 80.3 | us | model bench, model |
| Most negative output, start-up | from ground, 2 nF, 100 uA | -6.352 | | | V | model bench, model |
| Model against transistors | regulated output, 100 uA | | 0.51 | 5.03 | mV | model bench, model and extracted core |
| Output noise density, estimate | 1 kHz, tt, 0 and 100 uA | | 4.09 | | uV/sqrt(Hz) | `make noise`, extracted core |
| Output noise, estimate | 10 Hz to 10 MHz, tt | 1.05 | | 1.22 | mV rms | `make noise`, extracted core |

Typical is tt; min and max are over the three corners. The specification bounds start-up at ss_cold, where
it is 69.4 us. The model's dip differs from the core's (at ff_hot the extracted core alone, with the model
bench's fitted pump following a 100 ns supply ramp, reaches -6.128 V in a deck run by hand, the model
-5.980 V), because the Miller charge clamp's release is not modelled. The loop and noise rows come from
`signoff sim` runs of the stability bench on commit 2521f8d, drawn and estimated by `make loop-curves` and
`make noise`.

The power-up row is the own row floor_powerup: the pump fitted at that point and then standing as its
Thevenin equivalent, whose voltage follows vdd as vdd ramps from 0 in 100 ns. It reaches its lowest point
19.7 us after the start and is at -6.046 V 60 us after it.

The vref row reads the enable deck's second run over 2.5 to 3 us after its start. After that window vneg
goes on falling past -0.7 V, with and without load, before it settles near ground, so the row would fail if
the whole recovery were read. While vneg is under -0.7 V the tap is more than 0.1 V under ground, on the tap
switch's nfet junction.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise rows are an
estimate from .noise of the closed loop at its operating point, with the pump as its fitted Thevenin
equivalent and that equivalent's resistor noiseless. The pump's own switched-capacitor noise and the clock's
ripple are not in it. At 1 kHz 69% of the noise power comes from the ota's output devices XM9 and XM10, and
above the loop's unity-gain frequency the 2 nF sensor takes the noise down.

## Main curves

![vneg at tt](plots/vneg_tt.png)

vneg over the two regulation transients at tt (schematic core, CI run of commit cb345af), with the pump's
ripple of about 0.5 mV on 2 nF.

![loop gain](plots/loop_gain.png)

Loop gain and phase at 0 and 100 uA with 2 nF at the three corners, the pump as its fitted equivalent
(`make loop-curves`, stability bench runs, extracted core). The dots mark unity gain. The phase passes
-180 degrees near 1 MHz, where the gain is about 30 dB under unity.

![output noise](plots/output_noise.png)

Output noise density at tt, 0 and 100 uA (`make noise`, .noise estimate as above, extracted core).

![model start-up](plots/model_startup.png)

Start-up of the model from every node at ground with 2 nF and 100 uA at the three corners (`make
model-startup`, model with each corner's parameters).

![model load step](plots/model_load_step.png)

A load step from 0 to 100 uA and back (`make model-load-step`, model): vneg moves by 51 to 62 mV and comes
back within 1 mV in 38 to 75 us.

![pump load line](plots/pump_load_line.png)

The pump and clock driver alone on 20 pF under four held loads at each corner, with each corner's
least-squares Thevenin line and the -6.0 V line (`make pump-load-line`, schematic, code of commit 0c3daf0).
Hollow points still moved by more than 10 mV between the last two 0.4 us reads of their step.

| Corner | Open circuit (V) | Points (uA: V) | Line fit |
|---|---|---|---|
| tt | -9.390 | 180: -7.545, 360: -5.697, 540: -3.604 | 9.44 V behind 10.67 kohm |
| ss_cold | -7.730 | 133: -6.693, 267: -5.296, 400: -2.941 | 8.03 V behind 11.82 kohm |
| ff_hot | -10.358 | 247: -8.092, 493: -5.863, 740: -3.381 | 10.40 V behind 9.39 kohm |

Below about -4 V the stages start to collapse, and at ss_cold the slope grows from 7.8 to 17.7 kohm
across the points. With no load the pump alone runs far past -6.5 V, which the regulated circuit never
allows, so the curve is a characterisation only.

![disable transient](plots/disable_tt.png)

The disabled deck at tt (`make disable-curve`, extracted core, run on commit 2521f8d). en falls at 0.3 us,
when vneg has relaxed from its start state to -5.67 V. The clamp brings vneg within 20 mV of ground 3.53 us
after en falls, and it stays there with 100 uA forced in (+4.7 mV) and out (-2.8 mV).

## Wafer test

The tester works at vdd = 1.80 V with test_tap high, and reads vneg through the tap as
vneg = 7 tap_pad - 6 vref. No fixed pair of loads suits every good part, since a fast part needs more than
560 uA to stay above -6.0 V once the loop opens and a part at the 25 kohm limit less than 380 uA to stay
below -0.5 V. The procedure is:

1. With test_open low, raise the forced load until tap_pad reads 0.1 V, which shows that the pump has left
   regulation. In the pump bench the load ramps and stops when tap_pad first reads 0.1 V, and tap_pad goes
   on rising while that load settles, so the search ends at the first open-loop reading's vneg in the table
   below (-4.14 to -4.58 V) rather than at 0.1 V.
2. Keep that load and raise test_open. Read tap_pad after 3 us, averaged over its last 0.4 us, with 20 pF
   on vneg.
3. Step the load up by a quarter and read tap_pad again in the same way. vneg must stay between -6.0 and
   -0.5 V.
4. Lower test_open before the load is removed.

The line through the two open-loop readings gives the output resistance and an intercept at zero load, which
the tester reports as N VDD. A part fails when the output resistance is over 25 kohm, or when the intercept
less 100 uA times the output resistance is under 6.0 V. The readings sit where the pump's current saturates,
so the intercept lies well above the open-circuit voltage (13.3 V against 9.4 V at tt) and the second flag
is a coarse one; the output resistance is the screen.

| Point (1.80 V) | Search load (uA) | vneg, first open-loop reading (V) | Output resistance, bench / tester (kohm) | Intercept, bench / tester (V) | Difference (%) |
|---|---|---|---|---|---|
| tt, 27 C | 474 | -4.39 | 19.27 / 18.74 | 13.53 / 13.28 | 2.8 |
| ss, -20 C | 424 | -4.14 | 25.39 / 24.82 | 14.91 / 14.67 | 2.3 |
| ff, 85 C | 517 | -4.58 | 11.66 / 11.40 | 10.60 / 10.47 | 2.2 |

These come from the pump bench's runs at the three 1.80 V points in the clean-clone CI run of commit 2521f8d
(extracted core), which put the bench's own tap_pad readings through the procedure; every part passed.

Because the readings sit where the pump's current saturates, the output resistance read rises steeply with
the load at which step 1 ends and with the time each reading is given after its step. The tester code
accepts a search that ends anywhere from 0.05 to 0.3 V on tap_pad, and a search that ends elsewhere in that
window reads another resistance, which the table does not cover. At the table's own search load the slow
part at -20 C, read once its second load has settled, fails the 25 kohm flag, so its verdict holds only for
readings 3 us after each step on 20 pF. On a wafer the sensor's 2 nF is on the chip and the readings
settle.

`python3 -m maiwell.tester READINGS.csv` applies the procedure to a file of readings (columns load_uA,
test_open, tap_pad_V). It refuses to open the loop before a load is forced or before the search reached
0.1 V, readings out of order or out of range, and any reading past -6.5 V, which it reports as an
overstress.

## Layout

The regulation core is drawn as one cell, core, of 498.6 by 189.8 um (94,614 um2): the ota with a
two-dimensional common-centroid input pair and loads with dummies, the interdigitated divider with a dummy at
each end, and the shunt and clamp each in its own isolated p-well over a deep n-well tied to vss. The pump and
clock driver are not drawn.

![core layout](plots/core_layout.png)

## Rows not met

| Row | Limit | Best figure | Worst figure | Run |
|---|---|---|---|---|
| pump_rout | 25 kohm | | 25.7 kohm at ss_cold | pump |
| forward bias, regulating | 0.1 V | 0.33 V at ss_cold | 0.55 V at ff_hot | regulation |
| forward bias, loop opened | 0.1 V | 0.81 V at ff_hot | 0.89 V at tt | pump |
| forward bias, disabling | 0.1 V | 0.32 V at ss_cold | 0.61 V at ff_hot | disabled |
| forward bias, enabling | 0.1 V | 0.96 V at ff_hot | 0.99 V at ss_cold | enable |
| stress, regulating | 1.0 of rating | 0.91 at ss_cold | 1.16 at ff_hot | regulation |
| stress, loop opened | 1.0 of rating | 0.92 at ss_cold | 1.16 at ff_hot | pump |
| stress, disabling | 1.0 of rating | 0.91 at ss_cold | 1.16 at ff_hot | disabled |
| stress, enabling | 1.0 of rating | 0.87 at ss_cold | 1.07 at ff_hot | enable |

The figures come from the clean-clone CI run of commit 2521f8d, on the extracted core. The forward bias comes
from the falling nodes of stage 6 dipping under the stiff output, and the stress from the boost phases, which
the pump's boost capacitors pull under vss.
