# Ratings at the start of a transient

## Failure

The pump bench at ss_cold gave stress 1.17 at 2.5 ns, and the disabled deck at ff_hot gave forward 0.73 V at
6 ns and stress 1.32 at 1.5 ns (`signoff sim`, schematic, commit 7112233). Both decks start the pump from
estimated levels (`pump_start`), so their first nanoseconds show the estimate's errors while the pumping
nodes, wells and gates find their levels, not a state of the circuit.

## Fix

The ratings of the regulation and pump benches and of the disabled deck are judged from 0.2 us on, which the
start state needs to settle and which still lies before en falls in the disabled deck (0.3 us). The enable
deck starts from ground, a real state, and is judged from its first point. With the change the disabled deck
gave forward 0.39 to 0.61 V and stress 0.92 to 1.16 over the three corners, the worst now at the moment en
falls and in the clock driver (commit c5195c3).
