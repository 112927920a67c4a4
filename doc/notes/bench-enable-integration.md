# Enable bench failures

## Time step stalls before enabling

The enable bench stopped at about 6 ns with a time step of 1e-22 s at every corner, while en was still low and nothing in the circuit was moving. The node named changed from run to run (an ota mirror's source, a test-pin source), which points at the integration method rather than at one device.

Every simulation of the sign-off now uses Gear integration (`method=gear` in the configuration's spice options). On the same deck the first 60 ns ran through with Gear and stalled with the trapezoidal rule. The node pair that the trapezoidal rule trips on was not isolated.

## Operating point

The first enable runs also failed their operating point, because the pump's pumping nodes, boosted gates and wells have no DC path while disabled. The deck now holds every pump node at ground for the operating point (build/pump_ground.ic, generated from the netlist), which is the state that the bench asks for.

## Cause of the stalls

The stalls came from the pw2dn well diodes, whose internal node at a token area of 1 still carries about
1e9 S (core-well-diode-numerics). With every pw2dn diode at area 1e-6 the enable deck runs from ground at
tt, ss_cold and ff_hot without a stall (signoff sim, schematic, commit 2f0bd8d and later).
