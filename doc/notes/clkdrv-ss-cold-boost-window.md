# Clock driver boost window closed at ss_cold

## Failure

With the boost margins set just above their minimum at ff_hot, neither qa nor qb rose at ss_cold. The main phases were correct, but there was no room for the boost phases inside them.

## Cause

In a 2.5 ns half period the boost phase has to fit between the 90% points of its main phase, less 150 ps at each end, and the main phase is high for the half period less the dead time. What is left is 2.5 ns less the dead time, the 50-to-90% parts of both main edges, the rising lead and the falling lag. Lead, lag and dead time come from gate delays. Stages that switch through a pfet slow down about three times from ff_hot to ss_cold, stages that switch through an nfet much less, and the main rise grew from 1.02 to 1.40 ns because the pfet is weakest at ss_cold. With the first sizes the sum at ss_cold was about 2.5 ns.

A pass-gate delay loaded by gate capacitance was tried for the dead time and grew 3.2 times from ff_hot to ss_cold, because a pass gate at mid-supply has only half the supply less a threshold of overdrive.

## Fix

Every stage on the lead, lag and dead-time paths whose edge goes through a pfet was made strong, and the delay that ff_hot needs was put on nfet pull-downs (the long-gate sense nfet, the 4 um pre-driver nfet). The output pfet went from 100 to 125 um, which brings the ss_cold rise to 1.13 ns with 0.83 ns left at ff_hot. The boost-path replica (clkdrv-boost-lockout) copies the pull-ups of the real boost path at a smaller scale, so it tracks it at every corner.

| Figure | ff_hot | tt | ss_cold |
|---|---|---|---|
| main rise, 10-90% (ns) | 0.83 | 0.89 | 1.13 |
| dead time (ns) | 0.13 | 0.22 | 0.41 |
| qa lead at the rising edge (ns) | 0.16 | 0.22 | 0.41 |
| qa lag at the falling edge (ns) | 0.18 | 0.22 | 0.32 |
| qa width at half supply (ns) | 1.15 | 0.94 | 0.31 |
| qa peak (V) | 2.00 | 1.82 | 1.49 |

## Present state

The margins hold at every corner, but at ss_cold the boost pulse is only 0.31 ns wide at half supply and peaks at 92% of the supply. After en is released at ss_cold, qb needs three periods before it reaches full height. The pump's boost at ss_cold should be checked with these pulses. More room needs a relaxed reference point for the boost margins or delays that vary less across corners.

The 100 MHz rework replaces this design, and the boost pulse at ss_cold is now 2.20 ns (see clkdrv-boost-window).
