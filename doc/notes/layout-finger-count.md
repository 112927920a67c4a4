# Simulation cost of the extracted fingers

## Failure

With the extracted core in every whole-circuit deck, the clean-clone CI run of commit f1b4874 took 43.3
minutes and 206 CPU-minutes, over the 30 minutes and about 180 CPU-minutes that CI allows. The regulation
transients read 124 to 140 CPU-s per simulated microsecond against a budget of 75.

## Cause

Magic extracts every finger as its own MOSFET, and each one is a full BSIM4 instance with its own
body-resistance nodes, where the schematic's nf=24 device is one. The extracted core held 190 MOSFETs
against 49 in the schematic. A 0.5 us slice of the 0 uA regulation deck at tt, run four at a time on this
machine, took 76.7 CPU-s with the extracted core, 35.3 with the schematic core, 46.2 with the extracted
fingers of each device merged into one, and 65.5 with only the shunt and clamp fingers merged four to one.
Each finger costs about 0.21 CPU-s of that slice, while the 439 resistor segments and 1,459 parasitic
capacitors together cost about 10%.

## Fix

The shunt's XM7 and the clamp's XM8 and XM11 are drawn as 8 fingers of 30 um instead of 24 of 10 um. The
ota's pair units are single 10 um fingers, its loads four 5 um units a side on two rows, and XM15 and XM19
two fingers each, in the same common centroids. The shunt's and clamp's resistors have longer legs, since
the divider sets the core's height anyway. The extracted core now holds 108 MOSFETs, 317 resistor segments
and 1,089 capacitors. Run three at a time, the same slice took 94.9 CPU-s with the old core, 74.9 with the
new one and 38.4 with the schematic core.
