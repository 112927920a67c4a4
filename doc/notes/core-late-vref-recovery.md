# Recovery from a late reference at ff_hot

## Failure

When en rises with vref still at ground, the tap is negative, the ota output falls to about 0.18 V and the shunt runs at its driver limit, 2.8 mA at ff_hot. The pump equivalent (11.0 V behind 7 kohm) delivers less than that near ground, so vneg stays at about -0.4 V. When vref arrives 0.5 us later, the ota output has to climb from about 0.2 V to about 1.0 V, and the first stage moves only 0.1 to 0.2 uA into the 7 pF Miller capacitor, so the climb takes about 20 us. vneg then stays near -0.4 V for about 15 us and is at -5.89 V 80 us after en rose, 97 mV short of regulation (core_startup_tb.sp, enabling case, ff_hot, schematic). At tt and ss_cold the pump outruns the limit and vneg is within 12 mV of regulation at 80 us.

## Cause and present state

This is windup on the low side of the ota output, the mirror of the start-up case in core-startup-windup.md, which is clamped only on the high side. The core before this revision does the same (-5.893 V at 80 us in the same deck). It is not fixed. A clamp on the low side needs to hold the Miller charge as well as the output, as the high-side clamp does.
