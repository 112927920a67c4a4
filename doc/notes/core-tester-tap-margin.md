# Tester load on the divider tap

## Failure

With test_tap high the tester's 5 pF sits on the divider tap, whose source resistance is about 86 kohm. That is a pole near 370 kHz in the loop, and at the 120 to 150 kHz crossover of ff_hot it costs about 20 degrees. The stability bench gave 43.5 degrees at ff_hot in the CI run of commit d240f5f, against 45 degrees.

## Fix tried, not yet adopted

A feed-forward capacitor across the lower leg of the divider, two 1.15 pF MIM capacitors in series meeting at the middle of the leg so that each sees 3 V, puts a zero near 460 kHz. With the project's stability code and fixed pump equivalents it gave 63 to 72 degrees in the tester case at every corner (64.5 degrees at ff_hot with 11.9 V behind 7.2 kohm), with the other margins above 72 degrees and the DC point unchanged.

It is not in this revision. When en falls and the clamp lifts vneg at about 30 V/us, the capacitors carry the tap up to 1.05 V instead of 0.86 V, the ota turns the shunt driver off sooner, and the drain junction of the replica diode XM8 in the shunt goes 0.44 to 0.57 V forward (0.35 to 0.51 V before the change). The shunt needs its own fix for the release before the capacitor goes in. A smaller nulling resistor (1.5 instead of 2 Mohm) gave a similar margin but lowered the crossover to 21 kHz at ss_cold with 100 uA and took vneg to -6.30 V in start-up at tt.
