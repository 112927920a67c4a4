# Boosted gates ratcheting up

## Failure

At ss_cold with 150 uA, started at -6.0 V, every node kept moving negative. After 1.5 us vneg was at -13.5 V and still falling, l1 was at -7.7 V below a grounded h, and ga of stage 6 sat 4.55 V above its h. Enabled from ground at tt without load, ga of stage 5 rose to 6.5 V above its well. Both runs slowed to well over 100 CPU s per simulated microsecond.

Every path into ga only raises it. The gate reset precharges ga from a, the local reset lifts ga towards l, and the only path that lowers ga is the gate reset once a falls below h - Vth. In a stage whose l has risen to or above its h, as happens at start-up (see the start-up latch note), a never gets that low, so ga keeps the charge of every boost, the high-side switch stays on and the gate oxide is overstressed. The ss_cold result, beyond what six stages at 1.62 V can reach, shows the stage order breaking down in the same way.

## Present state

Not fixed. ga needs a pull-down that does not depend on a falling below h - Vth, for example a device from ga to a gated by b, which finding 3 of the design review rejected on thin-oxide grounds and which would have to be a 5 V device.
