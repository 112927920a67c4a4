# Pump operating point

## Failure

The pumping nodes, the gate nodes, the wells and the middle plates of the series capacitors have no DC path except leakage, so ngspice found no operating point, even with gmin and source stepping and with vneg held by .ic.

## Fix

The bench sets an initial condition on every floating node, scaled from the starting output (a stage at k steps, its wells half a volt lower, middle plates halfway to the clock level), and solves the operating point with those nodes held. rshunt of 1 Gohm gives the middle plates a DC path. Benches that include the pump must do the same.
