# Boosted gate below its well before the boost

## Failure

The regulation run at tt put the gate node gb 0.79 V below the high-side well whb in stage 1. With the low-side wells held at l, the pump and clock driver deck showed the same junction 0.3 V forward in stage 3, and its waveforms give the cause. The well rises with b through the drain junction of the 16 um high-side switch and through its select, while gb is charged only by the 2 um gate reset. gb lagged the well for about 0.3 ns before the boost phase rose.

Two other cures failed. A select from the well to the gate node, gated by h, drained the boosted gate into the well and dragged the stage 6 wells 1 V under l. A separate small well for the gate reset was lifted by the boost through the reset's drain junction and sat 0.84 V above the gate after the boost.

## Fix

The gate resets are 8 um wide, so the gate node follows the node's rise closely and reaches h less one threshold before the boost phase rises. The precharge level is also higher, which adds up to 0.1 V to the boosted gate-source voltage of the high-side switch.
