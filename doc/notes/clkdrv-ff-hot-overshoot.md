# Clock driver overshoot against the thin-oxide rating at ff_hot

## Failure

The block testbench gives stress 1.034 at ff_hot, against 0.94 at tt and 0.85 at ss_cold (maiwell.ratings, schematic). The worst pair is a gate to drain of 2.05 V on a core nand pfet, and several hundred terminal pairs sit between 1.00 and 1.04.

## Cause

At ff_hot the supply equals the 1.98 V rating, so any node that overshoots vdd or undershoots vss while another terminal of the same device sits at the opposite rail exceeds it. Every fast logic node overshoots by a few tens of millivolts through gate-drain coupling, and even pa reaches 1.983 V. The stack-node work holds each node within 0.07 V of the rails, which still gives up to 1.04.

## Present state

No fix in this block. Slower internal edges or larger node capacitance would shave the overshoot but cannot bring it to zero, so the rating at the ff_hot supply needs a decision at project level. Runs with ngspice's default trapezoidal integration also show ringing on the flip-flop hold nodes (master_hold to -0.092 V at ss_cold in an earlier version) that gear integration does not, and the block testbench therefore uses method=gear.
