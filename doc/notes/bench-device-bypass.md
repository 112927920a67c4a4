# Device bypass

## Failure

As a cheaper simulation, the regulation bench at tt was run with `.options bypass=1`, which lets ngspice
skip re-evaluating a device whose terminal voltages have barely moved. The 0.5 us slice it was timed on ran
18% faster, but the whole bench read vout -0.128 and -0.152 V instead of -5.993 V: the loop lost the
operating point it started from, and idd rose to 5.8 mA.

## Cause

Not traced. The core's devices sit at nearly constant voltages while the pump switches, so most of them are
bypassed at most time points, and the shunt's gate drive is set by small currents in long-channel and
weak-inversion devices.

## Fix

None. The option is not used, and the sign-off's options stay "method=gear klu".
