# Maiwell datasheet

Maiwell is a regulated negative bias generator for the p-well of a depleted monolithic pixel sensor on SKY130.
A six-stage negative charge pump of cross-coupled charge-transfer switches, clocked at 100 MHz from a 200 MHz
two-phase input, gives about -9.2 V open circuit at tt from the 1.8 V core supply. A shunt regulator sinks the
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

Figures come from the clean-clone CI run of commit bcfa681 (`signoff run signoff/maiwell.toml`) at the corners
tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors low) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors high), and the 5-sample mismatch run at tt. Every whole-circuit figure simulates the
extracted core (ota, divider, shunt, clamp drawn and extracted by Magic) with the clock driver and pump on
schematic transistors. The core alone is from `signoff run signoff/core.toml` of the same commit.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output voltage | 0 and 100 uA, all corners | -5.998 | -5.992 | -5.980 | V | regulation, extracted core |
| Output voltage, mismatch | 0 and 100 uA, 5 samples at tt | -6.018 | | -5.974 | V | regulation, extracted core |
| Output voltage, 3 sigma | 100 uA, 40 seeds at tt, DC loop | -6.045 | | -5.945 | V | loopdc, extracted core |
| Load regulation | 0 to 100 uA | 0.27 | 0.37 | 1.11 | mV | regulation, extracted core |
| Supply current | 100 uA load, tt | | 3.969 | | mA | regulation, extracted core |
| Phase margin | 0 and 100 uA, 2 nF, and the tester's load | 68.6 | 71.2 | 86.7 | deg | stability, extracted core |
| Disabled output | en low, 100 uA forced either way | -3.1 | | 4.7 | mV | disabled, extracted core |
| Pump output resistance | open loop, ss_cold | | 25.5 | | kohm | pump, extracted core |
| Most negative output | regulating | -6.001 | | | V | regulation, extracted core |
| Most negative output | loop opened under load | -4.70 | | | V | pump, extracted core |
| Output with vref at 0 V | clocks running | -0.58 | | | V | enable, extracted core |
| Core output, budgeted pump source | 0 and 100 uA | -6.001 | -5.992 | -5.982 | V | coreloop, extracted core alone |
| Start-up to within 1% | from ground, 2 nF, 100 uA | 61.2 | 61.2 | 79.2 | us | model bench, model |
| Most negative output, start-up | from ground, 2 nF, 100 uA | -6.354 | | | V | model bench, model |
| Model against transistors | regulated output, 100 uA | | 0.02 | 4.37 | mV | model bench, model and extracted core |

Typical is tt; min and max are over the three corners. The start-up and model rows come from `signoff sim`
runs of the model bench at each corner on the revision that added it, not from a CI run; the specification
bounds start-up at ss_cold, where it is 66.3 us. The model's start-up is slower than the extracted core's
alone and its dip differs (at ff_hot the core alone reaches -6.254 V, the model -5.982 V), because the
Miller charge clamp's release is not modelled. The output noise has not been estimated yet: ngspice
has no periodic noise analysis, and the estimate from .noise on the loop at its operating point is not run.

## Main curves

![vneg at tt](plots/vneg_tt.png)

vneg over the two regulation transients at tt (schematic core, CI run of commit cb345af), with the pump's
ripple of about 0.5 mV on 2 nF.

![model start-up](plots/model_startup.png)

Start-up of the model from every node at ground with 2 nF and 100 uA at the three corners (`make
model-startup`, model with each corner's parameters).

![model load step](plots/model_load_step.png)

A load step from 0 to 100 uA and back (`make model-load-step`, model): vneg moves by 52 to 63 mV and comes
back within 1 mV in 38 to 88 us.

The pump load line at the three corners, the loop gain and phase and the disable transient are not drawn
yet.

## Wafer test

The tester works at vdd = 1.80 V with test_tap high, and reads vneg through the tap, vneg = 7 tap_pad - 6 vref.
No fixed pair of loads suits every good part, since a fast part needs more than 560 uA to stay above -6.0 V
once the loop opens and a part at the 25 kohm limit less than 380 uA to stay below -0.5 V. The procedure is:

1. With test_open low, raise the forced load in steps until tap_pad reads about 0.1 V (0.05 to 0.3 V), which
   shows that the pump has left regulation.
2. Keep that load and raise test_open. Read tap_pad.
3. Step the load up (1.25 times in the pump bench) and read tap_pad again. vneg must stay between -6.0 and
   -0.5 V.
4. Lower test_open before the load is removed.

The two open-loop readings give the pump's open-circuit voltage N VDD and its output resistance. A part fails
when the output resistance is over 25 kohm, or when N VDD less 100 uA times the output resistance is under
6.0 V. `python3 -m maiwell.tester READINGS.csv` applies the procedure to a file of readings (columns
load_uA, test_open, tap_pad_V). It refuses to open the loop before a load is forced or before the search
reached 0.1 V, readings out of order or out of range, and any reading past -6.5 V, which it reports as an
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
| pump_rout | 25 kohm | | 25.5 kohm at ss_cold | pump, CI run of bcfa681 |
| forward bias, regulating | 0.1 V | 0.33 V at ss_cold | 0.56 V at ff_hot | regulation |
| forward bias, loop opened | 0.1 V | 0.81 V at ff_hot | 0.89 V at ss_cold | pump |
| forward bias, disabling | 0.1 V | 0.32 V at ss_cold | 0.61 V at ff_hot | disabled |
| forward bias, enabling | 0.1 V | 0.96 V at ff_hot | 0.99 V at ss_cold | enable |
| stress, regulating | 1.0 of rating | 0.92 at ss_cold | 1.16 at ff_hot | regulation |
| stress, loop opened | 1.0 of rating | 0.93 at ss_cold | 1.16 at ff_hot | pump |
| stress, disabling | 1.0 of rating | 0.92 at ss_cold | 1.16 at ff_hot | disabled |
| stress, enabling | 1.0 of rating | 0.87 at ss_cold | 1.07 at ff_hot | enable |

The forward bias comes from the falling nodes of stage 6 dipping under the stiff output, and the stress from
the boost phases, which the pump's boost capacitors pull under vss. The tester's recovered output resistance
has not run in CI at the three 1.80 V points; at tt the waveforms of one pump run, put through the
procedure, gave 2.8% against the bench's own fit.
