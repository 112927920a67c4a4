# Tester load on the divider tap

## Failure

With test_tap high the tester's 5 pF sits on the divider tap, whose source resistance is about 86 kohm. That is a pole near 370 kHz in the loop, and at the 120 to 150 kHz crossover of ff_hot it costs about 20 degrees. The stability bench gave 43.5 degrees at ff_hot in the CI run of commit d240f5f, against 45 degrees. A resistor in series with the pad would hide the 5 pF from the loop, but the tester's reading would then settle with a time constant of several microseconds, longer than its 3 us load step.

## Fix

The divider's lower leg carries a feed-forward capacitor, two 1.15 pF MIM capacitors in series (XC1 and XC2) meeting at the middle of the leg (lower6), so that each sees 3 V. Its zero sits near 460 kHz. The pad is connected straight to the tap through the transmission gate.

The capacitors carry the tap up when en falls and the clamp lifts vneg, which first turned the shunt driver off early and drove the shunt's replica junction 0.44 to 0.57 V forward. The shunt's gate hold (core-shunt-release-junction.md) and the slower clamp lift (core-clamp-lift-rate.md) keep every junction within 0.03 V of reverse bias on disabling and enabling again (core_disable_tb.sp).

| Corner | Pump equivalent | 0 uA | 100 uA | 0 uA, tester | 100 uA, tester | Crossover |
|---|---|---|---|---|---|---|
| ss_cold | 9.0 V, 16 kohm | 78.2 | 70.6 | 71.1 | 67.1 | 26 to 56 kHz |
| tt | 10.0 V, 11 kohm | 81.5 | 83.2 | 67.7 | 71.9 | 78 to 104 kHz |
| ff_hot | 11.0 V, 7 kohm | 81.2 | 81.9 | 61.8 | 63.1 | 134 to 165 kHz |

Phase margins are in degrees, from core_tb.sp with 2 nF on vneg and a double-injection probe between the ota and the shunt (schematic). The tester case is 5 pF and 1 Gohm on tap_pad through tapsw. The DC point does not move with the capacitors.

With the loop open and vneg stepped by 0.5 V, the pad reaches 99% of its step in 1.6 to 2.2 us and is within 0.03 to 0.28% of its final value 3 us after the step (tapsw_tb.sp at the three corners, schematic), against the 10% allowed for the tester's recovered resistance.

A smaller nulling resistor (1.5 instead of 2 Mohm) was tried first. It gave a similar margin, but lowered the crossover to 21 kHz at ss_cold with 100 uA and took vneg to -6.30 V in start-up at tt.
