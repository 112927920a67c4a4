# Clock driver stack nodes under vss

## Failure

The first cut's four-high NAND stacks let their middle nodes fall about 0.5 V under vss, which forward-biases the n+ junctions. The reworked driver showed the same effect on a smaller scale in its first schematic run: the set gate of the enable latch went to -0.18 V and the core NAND's middle nodes to -0.10 V at ff_hot (benches/blocks/clkdrv_tb.sp, schematic).

## Cause

A middle node floats at vss when the device above it is already off and the device below it then turns off. The lower device's gate overlap and its remaining channel charge then pull the node down until that device conducts again, about one threshold under vss. In side a of the core the flip-flop's reset turned the bottom device off after en_sync had turned the top device off, and in the enable latch en_on does the same to the set stack.

## Fix

Each stack is ordered so that in normal running its devices turn off from the supply side first, which leaves every floating node charged high. Side a of the core is no longer gated by en_sync, because the reset flip-flop already holds it idle, the pre-driver holds pa high and the boost window has its own pull-down on en_n. The enable latch is now a set stack and a reset pfet on en_sync_n with a weak keeper pair, and the set stack's middle node is held up by a 0.42 um pfet gated by en_on. A pfet keeper on the core stack was tried and failed the other way: the node floated at vdd once the keeper let go and en_sync coupled it to 0.24 V over vdd.

The same check found long-gate inverters (the release delay and the first dead-time delay) coupling their gate edge into their drain by -0.6 V and +0.26 V. The release delay is now a res_high_po into a MIM capacitor, and the dead-time delay an RC as well (clkdrv-dead-time-spread).

| Corner | Lowest node (V) | Highest over vdd (V) | forward (V) |
|---|---|---|---|
| tt | -0.051 | 0.060 | 0.060 |
| ss_cold | -0.058 | 0.063 | 0.063 |
| ff_hot | -0.056 | 0.066 | 0.056 |

Figures from benches/blocks/clkdrv_tb.sp at each corner (schematic), with forward from maiwell.ratings.
