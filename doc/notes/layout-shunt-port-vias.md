# Shunt layout: vdd port under the capacitor's source

## Failure

KLayout reported via.1a_b and via.2 where the vdd port met the n-tap ring, and both decks reported the
0.28 um spacing of Metal2 wider than 3 um (m2.3ab, met2.3b) between the port and the source bar of XM13.

## Cause

The port sat under XM13's source column, so its via array on the ring overlapped the one that ties
XM13's source to the ring. Its 4 um Metal2 stopped at the ring, 0.22 um below XM13's source bar, which
is on the same net but not joined to it in Metal2.

## Fix

The port moved under the middle of XM13, where no source column comes down, and its Metal2 rises into
XM13's source bar, so the two merge.
