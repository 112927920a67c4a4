# Well diode model at large reverse bias

## Failure

With the pw2dn well diode of the shunt entered at its drawn size (area=500, perim=100) the shunt block alone showed 550 uA flowing from vss into vneg at -6 V with the shunt off, and the ss_cold core settled at a false operating point with about 186 uA missing from KCL. The diode's own current reads a few pA at the same point, and the error changes with the matrix solver (196 uA with KLU).

## Cause

The model's series resistance is 900e-12 divided by the area, which is about 2e-12 ohm at 500 um2. The diode's internal node then has a conductance near 5e11 S, and double-precision round-off of a node at -6 V becomes hundreds of uA. The error scales with the area (0.6 uA at 50 um2).

## Workaround

The shunt and clamp well diodes are entered with area=1 and perim=4, which keeps the forward-bias check and removes the false current (below 1 uA at every corner). The well capacitance this leaves out is under 0.1 pF on a 2 nF node. The pump's well diodes (30 to 50 um2) carry the same error at a smaller scale.

## Simulation cost

A token area of 1 still leaves the internal node near 1e9 S. In the whole-circuit enable deck at tt
(schematic, every node at ground, en rising at 20 ns) the first 40 ns took 266 CPU-s, with 10,000 time
points of about 1 fs packed into the last 2 ns while l1 and the boost phase qb rang on the diodes' internal
nodes. The same deck with every pw2dn diode at area 1e-6 ran the 40 ns in 2.1 CPU-s and 0.5 us in 52 CPU-s,
and without the diodes in 50 CPU-s, with vneg the same to 1 uV. The earlier time-step stalls of the enable
deck (bench-enable-integration.md) came from the same nodes.

Every pw2dn diode is therefore entered with area=1e-6 and perim=1e-3. Its series resistance is then about
1 mohm, its junction capacitance and current are negligible, and it remains in the netlist for the
forward-bias check of the well.
