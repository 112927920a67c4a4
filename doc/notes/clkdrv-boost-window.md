# Clock driver boost window at 100 MHz

## Design

The boost phase is the ck1-low half of the input clock, passed by a transmission gate while its side is requested, so it is 2.5 ns long by construction and ends before the flip-flop moves the main phase. Its nand also takes the main phase itself on a skewed input, so the boost waits for the main edge wherever the edge is slow.

## Failure

At ss_cold the main rise takes about 1.7 to 2.1 ns, and the boost rose 0.09 ns before pa had reached 90% when the window alone set its start (block testbench, schematic). A first attempt at skewing the boost inverters cost 0.7 ns of pulse at ss_cold (1.81 ns).

## Fix

The pa input of the boost nand has a 0.5 um gate and a 6 um pfet, which puts its trip point near the top of what a static gate can reach, and the rising path after it carries the pfet-limited delay that tracks the slow main edge. The falling path uses weak pfets, which takes the lag that ss_cold did not need.

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| boost width at half supply | 2.53 | 2.20 | 2.54 |
| boost rise after main 90% | 0.60 | 0.17 | 0.86 |
| boost fall before main leaves 90% | 0.32 | 0.51 | 0.23 |

Worst of both sides from benches/blocks/clkdrv_tb.sp at each corner (schematic).
