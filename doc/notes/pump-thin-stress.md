# Thin-device stress against the switch wells

## Failure

A switch well follows the lower of its node's levels, so a thin device in it sees the node's whole excursion between its drain or gate and its body. The pumping node swings by about 0.95 VDD, and the edges add the transfer step at each end (overshoot above h, dip under l). At tt the pump bench (300 and 400 uA) showed 2.41 V gate to body on the stage 2 low-side switches and 2.38 V drain to body on the a and b resets of the stage 3 reset block, against the 1.98 V rating.

## Present state

Not fixed. The overshoot shrinks with a lower transfer step, that is with a larger pumping capacitor or a lighter load, and the resets could move to nfet_g5v0d10v5 as the ga and gb resets did. The low-side switches themselves cannot, since their gate drive is a single clock swing.
