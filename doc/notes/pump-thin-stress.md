# Thin-device stress against the switch wells

## Failure

A switch well follows the lower of its node's levels, so a thin device in it sees the node's whole excursion between its drain or gate and its body. The pumping node swings by about 0.95 VDD, and the edges add the transfer step at each end (overshoot above h, dip under l). At tt the pump bench (300 and 400 uA) showed 2.41 V gate to body on the stage 2 low-side switches and 2.38 V drain to body on the a and b resets of the stage 3 reset block, against the 1.98 V rating. In the regulation run the low-side well of stage 3 had drifted down far enough to put 3.9 V across a gate and its body.

## Fix

The low-side wells are now held at l while their node is high (see pump-well-select), which removes the drift. In the reset block the a and b resets and the well selects are nfet_g5v0d10v5 (see pump-reset-well). With vneg held near -6 V at tt the worst thin-device pair is 2.04 V, a stage 5 low-side switch from gate to body, against 2.36 V for the same deck before the selects were widened and 2.76 V for the first cut in the same deck with a 300 uA load (vneg at -7.8 V).

## Present state

Not met in stages 4 to 6, whose steps are small and whose nodes overshoot h by up to 1.45 V (see pump-stage-step-spread). The low-side switches cannot be 5 V parts, since their gate drive is a single clock swing.
