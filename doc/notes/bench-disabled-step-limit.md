# Step limit of the disabled deck

## Failure

The disabled deck took 7 to 8 minutes a corner in CI, about as long per simulated microsecond as the
regulation deck, although the clocks stop 0.3 us into its 4.9 us.

## Cause

`tran 0.1n 4.9u` sets the largest step to tstep, 0.1 ns, so the 4.6 us after the clocks stop cost at least
46,000 steps. In the clocked decks the truncation error sets smaller steps anyway: a 0.5 us slice of the 0 uA
regulation deck at tt took 9,104 accepted steps with the 0.1 ns limit and 8,195 with 1 ns, and 4% less time.

## Fix

The disabled deck runs `tran 0.1n 4.9u 0 1n`. Against the deck with the 0.1 ns limit (signoff sim runs of
commit 49f1adb, extracted core):

| Figure | tt, 0.1 ns | tt, 1 ns | ss_cold, 0.1 ns (CI of 92c9e8a) | ss_cold, 1 ns | ff_hot, 0.1 ns | ff_hot, 1 ns |
|---|---|---|---|---|---|---|
| vout_dis, 100 uA in / out (mV) | 4.7137 / -2.8011 | 4.7137 / -2.8011 | 4.0403 / -3.1125 | 4.0406 / -3.1124 | 4.7014 / -2.9745 | 4.7022 / -2.9744 |
| forward (V) | 0.5048 | 0.5064 | 0.3242 | 0.3258 | 0.6092 | 0.6089 |
| stress | 1.0457 | 1.0463 | 0.9116 | 0.9125 | 1.1581 | 1.1584 |
| CPU of the run (s) | 494 | 204 | | 225 | 496 | 294 |

The ff_hot figures with 1 ns come from the run folder's deck run again by hand with the new line, the
others from `signoff sim`. CPU times were taken with four to eight other simulations on the machine, so only
their ratio means much. The peaks that the ratings check reads did not fall. The other decks keep the
default, since their steps are set by the clock edges.
