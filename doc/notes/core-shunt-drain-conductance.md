# Shunt driver drain conductance

## Failure

With the driver drawn as a pfet_g5v0d10v5 of 1 um length, the open-loop impedance of vneg at tt was about 820 ohm instead of the pump's 10 kohm. The driver's drain sits near vneg, so a change of vneg changes the driver current through its drain conductance. That current flows in Rg and moves the shunt gate, so the shunt acts as a resistor of about 1 kohm from vneg to ground. The loop still regulated, but the output pole moved from about 8 kHz to about 100 kHz and the limit current rose with the drain-source voltage (1.71 V of gate drive at vneg = -6 V against 1.66 V at -0.7 V, ff_hot).

## Fix

A cascode with its gate at vss cured the conductance but left the driver without headroom at ss_cold (driver drain-source 0.08 V). The driver is now 16 um by 4 um, which keeps its drain conductance low enough and leaves the headroom, and the limit is set by a thin pfet on the supply side, whose drain does not follow vneg.
