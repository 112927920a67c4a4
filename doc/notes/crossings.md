# Crossings

Each block's shortest deck was run once, outside CI, at four corners that cross the sign-off's own
(`make crossings`, schematic, block decks as committed with the 100 MHz pump, clock driver and core of this
revision). The sign-off's corners pair slow devices with low passives and a low supply, and fast devices
with high passives and a high supply; these pair them the other way.

| Corner | Process | Resistors, capacitors | Temperature | Supply |
|---|---|---|---|---|
| ss_cold_passive_high | ss | high, high | -20 C | 1.62 V |
| ff_hot_low_supply | ff | high, high | 85 C | 1.62 V |
| tt_res_low_cap_high | tt | low, high | 27 C | 1.8 V |
| tt_res_high_cap_low | tt | high, low | 27 C | 1.8 V |

## Results

| Deck, figure | ss_cold_passive_high | ff_hot_low_supply | tt_res_low_cap_high | tt_res_high_cap_low |
|---|---|---|---|---|
| clkdrv_tb, main rise / fall (ns) | 1.67 / 1.50 | 1.22 / 1.48 | 1.17 / 1.30 | 1.17 / 1.30 |
| clkdrv_tb, boost width (ns) | 2.03 | 2.50 | 2.53 | 2.53 |
| clkdrv_tb, boost after main 90 % / before main leaves 90 % (ns) | 0.14 / 0.54 | 0.48 / 0.34 | 0.56 / 0.34 | 0.64 / 0.32 |
| clkdrv_tb, dead time (ns) | 0.61 | 0.29 | 0.26 | 0.20 |
| pump_tb, vneg at 300 uA, ideal phases (V) | -6.17 | -6.14 | -7.00 | -6.31 |
| core_tb, phase margin 0 / 100 uA / tester 0 / 100 uA (deg) | 83.3 / 82.8 / 73.7 / 78.1 | 87.9 / 86.9 / 80.0 / 83.2 | 83.3 / 84.6 / 71.4 / 75.0 | 79.5 / 81.4 / 64.0 / 68.4 |
| core_tb, lowest crossover (kHz) | 27 | 20 | 76 | 80 |
| core_disable_tb, lift time constant (us) | 1.55 | 1.57 | 1.08 | 1.21 |
| core_disable_tb, en falling to within 20 mV (us) | 4.48 | 4.53 | 3.05 | 3.51 |
| core_disable_tb, vneg with +100 uA at 3.8 to 4.1 us after en (mV) | -202 | -190 | 3.4 | 4.0 |
| core_disable_tb, vneg with -100 uA at 4.8 to 5.1 us after en (mV) | -5.1 | -6.9 | -2.5 | -3.0 |

Every block keeps working at the crossings, and the loop's margins stay above 64 degrees.

## Listed miss

At 1.62 V with high-sheet-resistance resistors the clamp lifts vneg more slowly (1.55 us time constant
after a 0.7 us delay), and vneg comes within 20 mV of ground 4.5 us after en falls, against 3.3 to 3.5 us
at the sign-off's corners. The disabled row itself holds once vneg has settled (-5 to -7 mV with 100 uA
forced), but the whole-circuit disabled deck reads 3.9 to 4.1 us after en falls, which a part at this
crossing would miss. The case stands on signoff/pending as crossing_disable_settle: the clamp's release
current follows the supply and the resistor corner, and a lift that settles within 4 us at 1.62 V with high
resistors needs that current referred to something steadier.
