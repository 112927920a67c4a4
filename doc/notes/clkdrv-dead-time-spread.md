# Clock driver dead time spread over corners

## Failure

With the dead time set by transistor delays in the core feedback, it was 0.60 ns at ss_cold, 0.23 ns at tt and 0.08 ns at ff_hot between the 50% points (block testbench, schematic, 48 um nfet and 150 um pfet output stage). Longer feedback delays moved all three together, and a starved nfet delay or a gate-capacitor delay grew about twice from ff_hot to ss_cold like every other gate, so the spread stayed at 0.5 ns.

## Cause

The rising main phase is timed by pfet stages and the falling phase by nfet stages. Into the 19.5 pF load the pfet edge slows from 0.98 to 1.67 ns between ff_hot and ss_cold while the nfet edge changes from 1.27 to 1.50 ns only, so the difference between the two chains moves the dead time by about 0.3 ns across corners before any deliberate delay is added.

## Fix

The deliberate delay is now an RC from each side's request_n to the other side's core nand, a res_high_po of 0.35 by 11 um into a 2.4 by 2.4 um MIM capacitor, with no inverter in the path. Resistance and capacitance are both low at ss_cold and high at ff_hot, so this delay is shorter at the slow corner and takes back part of the transistor spread. The pre-driver pfet was cut to 8 um, which slows the falling chain most at ss_cold, and the pfets on the rising path were widened.

| Corner | Dead time, both sides (ns) |
|---|---|
| tt | 0.235 to 0.239 |
| ss_cold | 0.414 to 0.425 |
| ff_hot | 0.207 to 0.210 |

Figures from benches/blocks/clkdrv_tb.sp at each corner (schematic), 50% points.
