# Node dips at 1.5 ns edges

## Failure

At ff_hot and 700 uA (benches/blocks/pump_tb.sp, schematic) a falling node dips 0.19 to 0.30 V under l, each internal l node swings by 0.78 V peak to peak and falls 0.60 V under its mean at every edge, and a rising node overshoots h by up to 1.3 V before the boost. The cross-coupled pair of stage 1 then sees 2.50 V from drain to gate (stress 1.26) and junctions are 0.43 V forward. At 450 uA the figures are 1.20 and 0.37. At tt and 250 uA the l nodes still dip by 0.30 V and the pair reaches 1.035 of its rating.

## Cause

A 3 pF node driven at 1.3 V/ns carries about 4 mA while its clock moves. The falling edge of one phase leads the rising edge of the other by 0.3 ns, and the stage above can feed an l node only once its rising node is a diode threshold above that node, so every l node is drained for about 0.5 ns before it is fed. It carries only device capacitance and follows the falling node down. The switches would need a few tens of ohms to carry the slew current with less than 0.1 V across them.

## Present state

Not fixed. The dead time is set by the clock contract. Each l node would need about 15 pF to hold the early charge to 0.1 V, or the high side of the stage above would need a switch that conducts from the start of its rising edge without a threshold.
