# Clamp gate overshoot on release

## Failure

When en falls with vneg at -6 V on 2 nF, the clamp pulls vneg up at about 30 V/us and its gate-source voltage rose 0.6 V above its static value, to 1.93 V at ff_hot against the 1.8 V bound. The driver current stayed at its 4.8 uA limit, while Rc carried 10 uA at the peak, so the excess charge came from the clamp's own gate as its source and body swept up. A smaller clamp made the peak larger (2.41 V at 160 um), since the same charge lands on less gate capacitance.

## Fix

A 2 pF MIM capacitor from gate to vneg holds the gate. The peak is now 1.72 V at ff_hot, 1.63 V at tt and 1.55 V at ss_cold, and vneg reaches -20 mV within 0.9 to 1.4 us. The limit bias is also kept running while enabled, since starting it with en added its own overshoot.
