# Supply current at tt

## Failure

With 3 pF per side the regulation bench at tt drew 4.44 mA at 100 uA (signoff run of the 100 MHz pump
before the l-node reservoirs, schematic), against the 4 mA row. The pump delivers about 390 uA at -6.0 V at
tt, so six times its current is 2.3 mA and the rest is the switching of bottom plates, middle plates, boost
capacitors and the clock driver. The shunt burns the excess over the 130 uA that the load, the shunt's
minimum and the divider need.

## Fix

Cp is 2.6 pF per side (36 um square in stages 1 and 2, 5.2 pF pairs in stages 3 to 6, bottom plates
scaled with them). The ideal output resistance rises to 11.5 kohm, and the same bench gave 3.967 mA at tt
with vout -5.993 V (`signoff sim ... regulation --corner tt`, schematic). The slow corner keeps its margin:
the pump still delivers over 200 uA at -6.0 V at ss_cold. The margin to the row is 0.8%, so any later
device or capacitor added to the pump or the clock driver must be paid for here.
