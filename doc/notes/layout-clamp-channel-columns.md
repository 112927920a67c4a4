# Clamp layout: Metal4 columns into the channel

## Failure

KLayout reported m4.2 (Metal4 spacing under 0.3 um) where the column from the well's p-tap ring met
the column from XR3's vneg end, 0.15 um apart. In a later trial that moved XR3, LVS found main_gate
shorted to vneg and then vss shorted to vneg.

## Cause

Each pin rises or drops in Metal4 at its own x to its track, and nothing but placement keeps two
columns apart. The ring's stack was first placed beside XR3's column; aligned with it instead, it landed
on XM18's drain column once XR3 had moved, and the vss stack on the deep n-well ring then overlapped
the new vneg column at the well's corner.

## Fix

In the committed layout the ring's stack sits under XR3's column, so both are one Metal4 shape. Any
move of the resistors needs the stacks on the rings checked against every column in the well; the
corner of the p-tap ring and the left end of the n-tap ring are free of columns.
