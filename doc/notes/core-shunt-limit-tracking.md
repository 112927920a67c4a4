# Shunt gate limit over the corners

## Failure

The driver limit current follows (vdd - vgs)/Rb, which falls by about 40% from ff_hot to ss_cold. With the limit times Rg set to 1.55 V at ff_hot, the gate drive available at ss_cold was about 0.85 V, and the shunt could sink only 63 uA at its limit against the 194 uA the ss_cold pump delivers at -6 V. The loop lost regulation and vneg fell to -6.70 V.

## Fix

A diode-connected nfet_g5v0d10v5 is placed under Rg in the shunt's own p-well. The gate drive at the limit becomes the diode voltage plus a smaller I times Rg, and the diode voltage rises at ss_cold as the shunt threshold does. The limit is now 1.35 to 1.40 V at every corner (1.32 to 1.37 V at vneg = -0.7 V), which is under the 1.6 V bound at ff_hot and still lets the shunt sink 2.5 mA at -6 V at ss_cold. The clamp uses the same diode, with a 1 Mohm bleed so that its gate returns to vneg when en is high.
