# High-side drive at ss_cold

## Failure

At ss_cold the 100 MHz pump holds -6.77 V at 100 uA and -5.01 V at 200 uA (benches/blocks/pump_tb.sp, 20 pF, ideal phases with a 2.0 ns boost, schematic). That is about 8.5 V behind 17.6 kohm and 140 uA at -6.0 V, against 9.0 V, 16 kohm and 190 uA. Stages 3 to 6 step by 0.70 to 0.77 V at 200 uA and stages 1 and 2 by 1.07 and 1.13 V, and the rising node of every stage overshoots h by 0.53 to 0.96 V, because the high side has not finished its transfer.

## Cause

The boosted gate reaches only 0.83 to 0.97 V above h. It is precharged to one threshold under h and lifted by 0.77 of the boost phase, because the 200 fF boost capacitor shares its charge with about 60 fF of gate and junction. The high-side switch is an nfet_01v8_lvt whose threshold is about 0.65 V at -20 C, and its well rests 0.4 to 0.6 V under h, which halves its current (a 20 um device at 0.82 V gate and 0.3 V drain carries 1.2 mA with its body at the source and 0.6 mA with 0.45 V of body bias).

The node parasitics also cost Thevenin voltage. The boost capacitor hangs on the pumping node from the start of its fall until it has risen to within a threshold of h, which is 6.7% of Cp, and in stages 3 to 6 the middle plate of the series pair adds its bottom plate (480 fF on 6 pF).

## Gate precharged to h

A standard-threshold device from h to the gate, gated by the pumping node, now brings the gate up to h itself once the node overshoots h, so the boost starts from h instead of from a threshold under it. With the well changes of pump-gate-well-lag, benches/blocks/pump_tb.sp (1 us from -6.0 V, schematic) gives at ss_cold -7.02 V at 100 uA and -6.34 V at 200 uA, about 7.7 V behind 6.8 kohm and 250 uA at -6.0 V. At 150 uA the pump holds -6.69 V against -6.11 V before. With the l node reservoirs of pump-edge-dip the same runs give -6.83 and -6.34 V, about 7.3 V behind 4.9 kohm and 270 uA at -6.0 V. A low-threshold part in the same place drained the boost at tt, where the node overshoots h by more than its threshold, and lost 0.65 V at 300 uA.

## Present state

The output resistance target is met at ss_cold. The Thevenin voltage is not, and at 7.3 to 7.7 V it is further from 9.0 V than the 8.5 V fitted before, although the current at -6.0 V has risen from about 140 uA to about 270 uA. The fitted figure is from two 1 us runs and should be repeated with the pump bench's own load search.

## Trials on the first 100 MHz stage

Before the gate precharge to h, three variants of the first-round stage were run once at ss_cold with 130 uA
(pump_tb copies, ideal phases with a 2.0 ns boost, 1.5 us from -6.0 V, schematic). The stage as it was gave
-6.17 V. A 2 um diode-connected precharge from the node to the gate gave -7.01 V (-6.41 V at 200 uA), but at
ff_hot with 700 uA the output collapsed from -5.00 to -2.34 V, because the gate then starts the falling edge
at h and the switch conducts back into the falling node until the opposite node resets it. Doubling the
boost capacitors gave -6.89 V at ss_cold and cost 0.09 V at tt with 400 uA and 0.05 V at ff_hot with 700 uA.
Both together gave -6.94 V. None was kept, since the precharge to h above does the same without the reverse
conduction.

## Pump bench

With 2.6 pF sides (pump-supply-current) the pump bench at ss_cold searched 331 uA and read -4.33 V there and
-2.25 V at 414 uA with the loop open, 25.2 kohm against the 25 kohm row (`signoff sim`, commit 7112233). Both
points lie where the pump's current saturates, well above the 130 uA that regulation at ss_cold needs, and
the two-point slope there is steeper than the slope near -6 V.
