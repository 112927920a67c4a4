# Model start-up against the core's

## Failure

The model's start-up differs from the extracted core's at every corner. The comparison runs the core alone
with the same pump equivalent (the model bench's fit of that corner), 2 nF and 100 uA, every node at ground
(core alone with `uic`), against the model with the parameters of the same bench run:

| Corner | Pump fit | Start-up, core / model (us) | Lowest vneg, core / model (V) | Settled, core / model (V) |
|---|---|---|---|---|
| tt | 9.21 V, 9.82 kohm | 26.9 / 61.2 | -6.031 / -6.354 | -5.992 / -5.992 |
| ss_cold | 7.77 V, 8.47 kohm | 59.3 / 66.3 | -6.000 / -6.282 | -6.000 / -6.001 |
| ff_hot | 9.75 V, 7.84 kohm | 58.3 / 79 | -6.254 / -5.982 | -5.981 / -5.982 |

The model is slower at every corner and dips deeper at tt and ss_cold, but at ff_hot it does not dip at all
where the core reaches -6.25 V.

## Cause

While the tap is positive the ota's output sits at its clamp, and in the core the Miller charge clamp (XM19,
XM20) keeps the Miller charge near its regulation value (core-startup-windup.md). When the tap crosses zero
the core's output leaves the clamp within 3 us. The model holds its Miller state at the output clamp, so at
the crossing it has to integrate down by the small-signal gain-bandwidth, 0.1 to 0.15 V, at a few mV/us, and
vneg runs past -6 V meanwhile; the slow mode near the ota's zero (8 to 16 kHz) then sets a 20 to 30 us tail.

At ff_hot the model's output also starts at ground and leaves it at the slew rate (25 mV/us), so the shunt
holds vneg near ground for the first 20 us, which the core does not do; the Miller state then reaches its
regulation value about when the tap crosses zero, which is why the model does not dip there.

## Attempts

Holding the Miller state at the clamp less the first stage's drop over the nulling resistor (back
calculation) took the tt dip away (lowest -5.992 V) but turned the shunt on from -4.6 V, while the tap was
still at +0.2 V, and start-up took 59.9 us. It is not in the model, as the core shows neither.

## State

Not fixed. The rows judge the model: its start-up time is longer than the core's at every corner, its dip
deeper at tt and ss_cold and 0.27 V shallower at ff_hot, where the core alone reaches -6.254 V against the
-6.5 V floor. A model of the charge clamp's large-signal release, with its parameters taken from a step of
the core from a positive tap, is the next change.
