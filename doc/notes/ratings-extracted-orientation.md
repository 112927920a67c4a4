# Drain and source exchanged by extraction

## Failure

The first whole-circuit runs on the extracted core read stress 3.21 (disabled) and 3.33 (regulation) at
tt, against about 1.05 on the schematic. The worst pair was a soft clamp finger (XM8), gate to source.

## Cause

The extracted netlist names drain and source by geometry, and for that finger it put the drain on vneg and
the source on soft. The ratings code took the terminals as written, so the own 1.8 V gate-source bound of
the clamp was applied between the gate at vneg and soft at ground, 6 V apart.

## Fix

The ratings code now takes an nfet's source as the lower of its two ends at each time point, and a pfet's
as the higher, for every pair of a MOSFET (maiwell/ratings.py, tests in tests/test_ratings.py with a thick
nfet and pfet drawn both ways round). Junctions are still checked at both ends.
