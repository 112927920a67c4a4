# Disabling through the ladder

## Design

While en is low each ladder segment is 50 kohm, because a 5 V switch driven by the local reset rail shorts the 450 kohm part of the segment, and the resets tie a, b, ga and gb of every stage to its own l. With the pumping capacitors tied to them the l nodes carry about 6.5 pF each, so the disabled ladder's slowest mode is about 1.2 us.

## Failure

In benches/blocks/pump_disable_tb.sp at tt (schematic, pumping at -6.0 V with 400 uA, then en falls and vneg is lifted towards ground with a 1 us time constant) every node discharges monotonically and no device is over its rating after the first 20 ns (stress 0.91). Two figures miss. vneg overtakes l5 by up to 0.25 V about 1.3 us after en falls, because the ladder's slowest mode is as slow as the clamp. Once the stage steps have collapsed below a threshold the high-side well selects, which are gated by h, turn off, and the stage 6 high-side well is lifted 0.52 V above l5 through the junction of its rising node.

At the moment en falls the steps of stages 1 and 6 reach 1.54 and 1.79 V against 1.20 and 0.84 V while pumping, as the last edge of pb meets the reset rails.

## Present state

Not fixed. A disabled ladder of about 150 kohm, or a clamp time constant of about 2 us, would keep vneg under l5. The high-side wells need their own tie to l while en is low, which means two more ports on pump_stage and pump_reset.
