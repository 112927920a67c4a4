# Disabling through the ladder

## Design

While en is low each ladder segment is about 7 kohm, because a 5 V switch driven by the local reset rail shorts the 475 kohm part of the segment, and the resets tie a and b of every stage to its own l. With the pumping capacitors tied to them the l nodes carry about 6.5 pF each, so the disabled ladder's slowest mode is about 0.17 us.

## Failure

In benches/blocks/pump_disable_tb.sp at tt (schematic, pumping at -6.0 V with 400 uA, then en falls and vneg is lifted towards ground with a 1 us time constant) every node discharges monotonically and no device is over its rating after the first 20 ns (stress 0.91). Two figures miss. vneg overtakes l5 by up to 0.25 V about 1.3 us after en falls, because the ladder's slowest mode is as slow as the clamp. Once the stage steps have collapsed below a threshold the high-side well selects, which are gated by h, turn off, and the stage 6 high-side well is lifted 0.52 V above l5 through the junction of its rising node.

At the moment en falls the steps of stages 1 and 6 reach 1.54 and 1.79 V against 1.20 and 0.84 V while pumping, as the last edge of pb meets the reset rails.

## High-side wells while disabled

Each stage now ties its boosted gates to their nodes and its high-side wells to l through 5 V devices gated by the local reset rail, which pump_stage receives as a port. A first version tied the wells to their nodes instead. At en fall the node that had just risen is left above h, because its boost never comes, and the well followed it to 0.37 V above h in stage 1 (benches/blocks/pump_disable_tb.sp, tt, schematic). The ties therefore sit in the low-side well and go to l. With them, no junction is more than 0.12 V forward from 30 ns after en falls. In the first 2 ns the last pb edge lifts l1 by about 1 V while pa rests high, since both nodes are then high and the low-side pair ties both to l1. The high-side well of stage 1 lags l1 by 0.29 V, its gate lags the well by 0.26 V and the reset rail lags l1 by 0.24 V. With the 27 kohm disabled segment vneg still overtook l5 by 0.08 V, and l1 ended 0.03 V above ground, because each stage's rail current (about 1.4 uA at tt) flows into its l and only the ladder carries it to the ends.

## Rail current

A rail source 6 um long instead of 2 um barely lowered the current, which is set by the rail resistor once the rail falls below its clamp. The rail then sat only 0.8 V above l, the resets hardly conducted and a high-side well rose 0.43 V above h during the disable (tt), so it was rejected. The upper resistor of each segment is now 5 kohm instead of 25 kohm, which makes the disabled segment about 7 kohm and the disabled ladder about 42 kohm. At tt the l nodes then sit 0.05 to 0.08 V above ground before an enable (0.15 to 0.25 V before), vneg stays under l5 through the whole disable, and l1 ends at ground. The enabled ladder loses 20 kohm per segment, which is negligible.

## Results

With the l node reservoirs of pump-edge-dip the last pb edge no longer lifts l1 by a volt, and the transient at en fall is gone. Figures are from benches/blocks/pump_disable_tb.sp (schematic), taken from the moment en falls, with the stress of the pumping state just before it.

| Corner, load before en falls | Forward after en falls | vneg over l5 | l1 at 3 us | Stress at en fall |
|---|---|---|---|---|
| tt, 330 uA | 0.11 V (stage 5 gate under its well, 1.5 ns after) | never | -0.01 V | 1.00 |
| ss_cold, 200 uA | 0.14 V (stage 6 gate under its well, 0.29 us after) | 0.12 V | -0.08 V | 0.87 |
| ff_hot, 560 uA | 0.11 V (stage 1 rail under l1, 1.6 ns after) | never | 0.02 V | 1.13 |

Without the reservoirs the forward bias in the first 2 ns was 0.28 to 0.32 V, and at ss_cold a node left high in stage 3 sat 0.31 V under its l 46 ns after en fall, because the rail rises only about 12 mV/ns and the resets were still off while the ladder lifted l3.

## Present state

At ss_cold the rail is still slow, and vneg overtakes l5 by 0.12 V.
