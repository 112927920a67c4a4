# Node dips at 1.5 ns edges

## Failure

At ff_hot and 700 uA (benches/blocks/pump_tb.sp, schematic) a falling node dips 0.19 to 0.30 V under l, each internal l node swings by 0.78 V peak to peak and falls 0.60 V under its mean at every edge, and a rising node overshoots h by up to 1.3 V before the boost. The cross-coupled pair of stage 1 then sees 2.50 V from drain to gate (stress 1.26) and junctions are 0.43 V forward. At 450 uA the figures are 1.20 and 0.37. At tt and 250 uA the l nodes still dip by 0.30 V and the pair reaches 1.035 of its rating.

## Cause

A 3 pF node driven at 1.3 V/ns carries about 4 mA while its clock moves. The falling edge of one phase leads the rising edge of the other by 0.3 ns, and the stage above can feed an l node only once its rising node is a diode threshold above that node, so every l node is drained for about 0.5 ns before it is fed. It carries only device capacitance and follows the falling node down. The switches would need a few tens of ohms to carry the slew current with less than 0.1 V across them.

## Wider low-side pair

With the well changes of pump-gate-well-lag (benches/blocks/pump_tb.sp, tt, 300 uA, 1 us from -6.0 V, schematic), the largest dip of a falling node under l is 0.17 V, in stage 6, whose l is the stiff output, and 0.10 to 0.12 V in stages 1 to 5. A 30 um pair gave 0.13 and 0.08 V and a 40 um pair 0.11 and 0.06 V, but the output fell from -6.76 V to -6.71 and -6.66 V, and the pair's stress moved only from 1.07 to 1.06 and 1.05 of its rating, so the 20 um pair is kept. At ff_hot and 600 uA the 30 um pair still left 0.20 V in stage 6.

A 16 um diode clamp instead of 6 um lowered the overshoot of stage 3 at ff_hot and 450 uA from 1.03 to 0.87 V and the pair's stress from 1.20 to 1.16 (1.074 to 1.059 at tt, 300 uA), for 0.03 to 0.06 V of output. It was not kept, because the wider clamp's junction lifts the high-side well and the gate lag at ss_cold grew from 0.16 to 0.19 V (see pump-gate-well-lag).

## l node reservoirs

Each internal l node now carries 3 pF to vss (single MIMs on l1 and l2, series pairs of 6 pF on l3 to l5). With 3 pF on l1 and l2 alone the l dip at tt and 400 uA fell from 0.46 to 0.25 V and the worst stress moved to stage 3 (1.04). With all five the stress is 1.02 at tt and 400 uA (1.12 before) and 1.15 at ff_hot and 700 uA (1.27 before), and the output is -5.90 V against -5.92 V at tt and -4.99 V against -4.83 V at ff_hot (benches/blocks/pump_tb.sp, schematic). The pairs add one floating middle plate each, at about 0.48 of its l.

## Present state

The pair's stress still misses at tt and ff_hot, and the dip of stage 6 under the stiff output (0.20 V at tt, 0.29 V at ff_hot) is unchanged. The dead time is set by the clock contract. Each l node would need about 15 pF to hold the early charge to 0.1 V, or the high side of the stage above would need a switch that conducts from the start of its rising edge without a threshold.
