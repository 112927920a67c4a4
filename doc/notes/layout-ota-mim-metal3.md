# OTA layout: Metal3 beside the Miller capacitor

## Failure

KLayout reported capm.2b_a (1.2 um from the bottom plate to other Metal3) four times and Magic reported
capm.11 (1.34 um from the capacitor to unrelated Metal3) 29 times. The out drops ended 0.6 um below the
bottom plate on an m2 track, and the m3 corridor that brings bias_n, sense, first and zero down from the
resistors ran 0.65 um from the plate's left edge.

## Cause

Both decks treat any Metal3 shape that is not part of the bottom plate as unrelated, whatever its net,
so an out wire close to the plate counts the same as a foreign one.

## Fix

The out drops from XM13, XM16, the clamp pair and the port now rise straight into the bottom plate, so
they merge with it, and the out track under the capacitor was removed. The capacitor moved 0.7 um to the
right, which puts its bottom plate 1.35 um from the corridor.
