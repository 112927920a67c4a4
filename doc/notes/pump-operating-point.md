# Pump operating point

## Failure

The pumping nodes, the gate nodes, the wells and the middle plates of the series capacitors have no DC path except leakage, so ngspice found no operating point, even with gmin and source stepping and with vneg held by .ic.

## Fix

The pump's block deck sets an initial condition on every floating node, scaled from the starting output (a stage at k steps, its wells half a volt lower, middle plates halfway to the clock level), solves the operating point with those nodes held, and gives the middle plates a DC path with rshunt of 1 Gohm. The whole-circuit benches hold the same nodes by a like rule (maiwell.benches pump_start, which puts other inner nodes at half their stage's h, and build/pump_start.ic and build/pump_ground.ic for the decks) and use no rshunt.
