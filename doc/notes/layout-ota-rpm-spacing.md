# OTA layout: rpm spacing between the long resistors

## Failure

KLayout reported rpm.2 (minimum rpm spacing 0.84 um) twice, between XR1 and XR3 and between XR3 and
XR2.

## Cause

res() grows its rpm 0.46 um past the outer segments, and the three serpentines were placed with 1.75 um
between the outer segment edges, which left 0.83 um between their rpm shapes.

## Fix

XR1 moved 20 nm to the left and XR2 20 nm to the right, so each pair of rpm shapes is 0.85 um apart.
Segments within one serpentine stay at a 0.6 um pitch; below 0.56 um their poly breaks poly.2.
