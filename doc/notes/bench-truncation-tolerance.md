# Truncation-error tolerance

## Failure

In the clean-clone CI run of commit bcfa681 the whole-circuit transients cost 160 to 205 CPU-s per simulated
microsecond, and .ci/run took 49 minutes and 290 CPU-minutes. Most time points are spent on the clock edges.

## Cause

ngspice sets each step from its local truncation error, scaled by trtol (7 by default). A 0.5 us slice of the
0 uA regulation deck at tt, run four at a time, took 71.5 CPU-s with trtol 7, 65.8 with 10, 61.7 with 12,
57.4 with 14 and 36.5 with 20 (gear in every case; the trapezoidal rule took 41.4).

## Fix

trtol is 12. The whole regulation bench at tt gave, with trtol 7 (the CI run), 12 and 20:

| Figure | trtol 7 | trtol 12 | trtol 20 |
|---|---|---|---|
| vout at 0 / 100 uA (V) | -5.99235 / -5.99198 | -5.9923 / -5.9921 | -5.9924 / -5.9921 |
| load_reg (mV) | 0.371 | 0.179 | 0.258 |
| idd (mA) | 3.969 | 3.967 | 3.983 |
| forward (V) | 0.4463 | 0.4441 | 0.431 |
| stress | 1.047 | 1.045 | 1.035 |

At 20 the supply current rose by 14 uA towards its 4 mA row and the peak forward bias and stress fell, since
coarser steps step over the peaks that the ratings check reads, so 20 was not taken. The disabled deck at
ff_hot with trtol 20 gave the same vout_dis to 0.1 uV and a forward bias 0.015 V lower.
