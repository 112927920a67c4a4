# Disabling through the ladder

## Failure

Disabled from -6.0 V with vneg lifted to ground over 2.5 us (tt, 100 ohm from a ramp in the bench), the inner nodes did not follow. At 3 us vneg was at -0.02 V while l5 stayed at -2.22 V, l3 at -2.75 V and l1 at -0.56 V, so stage 6 and its reset block saw 2.2 V and more (3.77 V gate to body on the stage 6 resets). Each l node carries about 3 pF once its a and b are tied to it, and with 0.5 Mohm per ladder segment the ladder settles in several microseconds, well beyond the clamp's 2.5 us.

## Present state

Not fixed. Holding the nodes in proportion during a 2.5 us lift needs a ladder of roughly one tenth of 3 Mohm (about 20 uA at 6 V while disabled), or a clamp that lifts vneg more slowly.
