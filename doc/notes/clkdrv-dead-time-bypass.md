# Clock driver dead time set by the wrong input

## Failure

Two inverters were placed in the feedback from one side's request to the other side's core gate to set the dead time. They had no effect. The dead time from pb falling to pa rising (50% points) was 0.06 ns at tt and slightly negative at ff_hot.

## Cause

In a running period the last input to arrive at the core gate is the other side's boost-low signal, not its request, because each side waits for its boost phase to fall before it lets go. That input went to the core gate directly, so the delayed request never set the timing. The boost-low signal starts both the fall of one main phase and the rise of the other, and only the extra core gate and the difference between the output rise and fall delays separated the two.

## Fix

The core gates take the boost-low signal directly, and the dead time is set in the pre-driver. Its pfet (44 um) starts the falling phase early and its nfet (4 um) starts the rising phase late. Delays built from nfet pull-downs change little from ff_hot to ss_cold, while delays through pfets grow about three times, so the deliberate delay sits on the nfet side. The dead time is 0.22 ns at tt, 0.13 ns at ff_hot and 0.41 ns at ss_cold.
