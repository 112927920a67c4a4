# Well diode of the shunt and clamp p-wells

## Failure

A test cell with an isolated p-well and the schematic's token pw2dn diode failed LVS: the diode was
counted once in the schematic and never in the layout.

## Cause

Magic's device extraction for the kit has no p-well to deep n-well diode, so the junction that the drawn
well forms is not in the extracted netlist. The schematic carried the diode only for the forward-bias
check of the ratings code (see core-well-diode-numerics).

## Fix

The shunt and clamp lose their XD1 lines, and the parent netlist (spice/maiwell.spice) holds the two
token junctions between vneg and vss, so every whole-circuit deck still checks the wells for forward bias
while the drawn core matches its schematic. The block decks of the shunt and clamp no longer check it.
