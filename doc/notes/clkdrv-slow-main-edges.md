# Clock driver main edges too slow

## Failure

The first cut drove pa and pb with a 20 um nfet and a 56 um pfet. Into the 9.6 pF of the bench load the edges took 1.9 ns (rise) and 1.7 ns (fall) at tt. pb rose so late that the next clock edge turned it off at about 1.2 V, before its high-threshold sense had tripped, so qb never rose and pb never reached 90%.

## Cause

The output stage was sized for about half of the current that a 1 ns edge into 9.6 pF needs (about 14 mA while the edge moves).

## Fix

The output stage is now a 42 um nfet (six fingers) and a 125 um pfet (ten fingers) behind a 4/44 um pre-driver. The edges are 0.89 ns rising and 0.80 ns falling at tt, and stay between 0.80 and 1.13 ns at ss_cold and ff_hot.
