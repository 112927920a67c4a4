# Local resets turning on while pumping

## Failure

The local reset rail returns to l through its resistor, so while the pump runs the reset devices from a, b, ga and gb to l have their gates at l. At full load a pumping node dips under l by about 1 V, more than a threshold, so the resets conducted on every dip. In stage 6 the ga reset pulled ga above h, the high-side switch stayed on in both phases, and the stage and then vneg collapsed (vneg rose from -7.5 V to -0.6 V at 600 uA, tt).

Returning the rail to the reset block's well instead kept the resets off, but the well then had no sink for the rail's leakage and floated 0.45 V above l at ss_cold.

## Fix

The rail returns to l. The a and b resets are 2 um long, so a 1 V dip costs about 10 fC per cycle against 0.8 pC moved. The ga and gb resets are nfet_g5v0d10v5, because a boosted gate sits up to 2.6 V above l and above the reset well, which no thin device may see.
