# Pump fit loads beyond the pump's range

## Failure

The first regulation run at tt fitted the pump with loads chosen for an ideal pump (9.7 V behind 11 kohm), 376 uA and 658 uA. The first-cut pump holds about -6.5 V at 400 uA but its stages collapse above about 450 uA, so the second load drove vneg through ground to +7.4 V and the fit returned 22.7 V behind 44.6 kohm. The transients still regulated, because the fit only sets their starting point, but the figure was meaningless.

## Fix

The fit loads now come from the pump's own block figures at each process (8.3 V behind 4.7 kohm at tt), the first placing vneg near -6.3 V and the second 8% lower. The bench prints a note whenever a fit point lies outside -6.5 to -0.5 V. A pump with a single-valued characteristic over the whole window is still needed before the fit means much at the corners.
