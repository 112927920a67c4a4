# Stage steps spread along the chain

## Failure

With vneg held near -6 V at tt (pump and clock driver deck, 20 pF, 2 kohm to -5.1 V, about 400 uA), the six stage steps are 1.46, 1.37, 1.28, 0.69, 0.64 and 0.47 V from ground to vneg. Building stages 4 to 6 from pump_stage instead of pump_stage_hv only moves them to 0.85, 0.77 and 0.54 V, so the spread comes from the position in the chain and not from the series capacitors.

A stage with a small step has a large transfer step. Its node rises to h plus up to 1.45 V before the boost phase turns the high-side switch on, and falls up to 0.56 V under l before the other node turns the low-side switch on. The remaining stress and forward figures sit in stages 4 to 6. The gate of a stage 5 low-side switch rises 2.04 V above its well, against 1.98 V for a thin device, and the stage 6 low-side well lags its node's dip by about 0.24 V.

Each internal l node carries only device and wire capacitance, and it dips by 0.3 to 0.6 V at every edge. The stage below pulls charge from it as its node falls, while the stage above pushes charge into it only once its boost phase has risen, about 0.6 ns after the main edge.

## Present state

Not fixed. Moving the boost phase earlier (the clock driver's sense nfet at l = 0.5 um instead of 1.15 um) changed the steps by under 0.02 V. Boost capacitors of 256 fF instead of 145 fF in stages 4 to 6 raised the stage 4 step by 0.1 V and the others by less. Wider and lower-threshold well selects took the worst stress from 2.36 V to 2.04 V but did not move the steps. A remedy has to make the high-side transfer start with the main edge, or give the l nodes enough capacitance to carry one transfer, about 1.2 pC, with a dip under 0.1 V.

Most of this spread came from the round-off currents of the well diodes (see pump-well-diode-area). With the diodes at token area the 100 MHz pump steps evenly at tt.
