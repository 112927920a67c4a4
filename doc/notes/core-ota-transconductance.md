# OTA transconductance against the shunt gain

## Failure

The transconductance from ctl to the shunt current is 1.5 to 6.7 mS over 100 to 800 uA and the three corners (driver gain, times Rg, times the shunt gm). For a crossover near 100 kHz on 2 nF the OTA gain above its zero must be below 1. With the input pair at 1 uA per side (about 27 uS) the Miller capacitor that puts the zero below crossover came out near 300 pF.

## Fix

The pair's diode loads are mirrored to the second stage at one tenth of their current, so the first stage delivers gm1/10, and a 7 pF MIM capacitor with a 2 Mohm nulling resistor places the zero near 11 kHz. A source resistor of about 190 ohm in the shunt flattens its transconductance at high current, which keeps the crossover within a factor of six over the corners and loads (27 to 149 kHz).

The tenfold division has two costs. The output units add mismatch, so the pair was enlarged to 160 um2 and the units to 40 um2 to bring the offset sigma to 1.36 mV over 30 seeds. The first stage can only move 0.1 to 0.2 uA into the Miller capacitor, which made recovery from windup slow until the Miller charge clamp was added (see the start-up note).

A second-stage device of 100 um2 on the node between the stages put a pole near 140 kHz with the 2 Mohm resistor and cost 20 degrees at ff_hot. It is now 2 um by 4 um.
