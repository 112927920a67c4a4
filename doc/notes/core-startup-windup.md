# Start-up windup

## Failure

In a start-up transient with the pump equivalent switched on at 0, vref arriving at 0.5 us, 2 nF and 100 uA, vneg overshot to -7.79 V at tt and -8.72 V at ff_hot and had not returned to regulation 80 us later. At ss_cold vneg was still at -6.67 V at 80 us.

## Cause

While the tap is positive the OTA output sat at its clamp, one driver threshold under vdd, and the node between the stages fell to ground. The Miller capacitor then held about 0.85 V against 0.16 V in regulation. Because of the tenfold current division the first stage can move only 0.1 to 0.2 uA into it, so the recovery took about 30 us while the pump drove vneg down at up to 0.4 V/us.

## Fix

A replica of the shunt driver (XM19, four times the driver W/L) watches the OTA output through a 3.6 Mohm sense resistor. When the replica current falls below about 0.25 uA, a weak pfet (XM20) feeds the node between the nulling resistor and the Miller capacitor. Both the output and the Miller charge then stay near their regulation values, and the shunt keeps about 20 uA at every corner while the tap is positive.

Two earlier versions failed. Feeding the node between the stages put the 2 Mohm nulling resistor in the local loop, which made it a flat gain of about 35 and it oscillated between the rails. A 1:1 replica with a 1.8 Mohm sense resistor set the threshold near 0.5 uA of driver current, which the driver crosses in regulation at ss_cold with 100 uA load (the replica diode under Rg carries most of the gate drive there), so the clamp took over the loop.

With the pump equivalents of the corners (9.0 V behind 16 kohm at ss_cold, 10.0 V behind 11 kohm at tt, 11.0 V behind 7 kohm at ff_hot), 2 nF and 100 uA, start-up no longer overshoots at any corner and comes within 60 mV of its value at 80 us in 49 us at tt, 71 us at ss_cold and 47 us at ff_hot (core_startup_tb.sp, schematic). At ff_hot vneg is still 20 mV short of regulation at 80 us. A late reference winds the output the other way (see core-late-vref-recovery.md).
