# Reset well following the pumping nodes

## Failure

The shared well of each local reset block was first made to follow whichever of a and b was low, through a select from the well to a gated by b and one to b gated by a. The low node is only close to l, and l itself ripples by 0.3 to 0.6 V at every edge, so the well rose up to 0.16 V above l (tt, 300 uA). The reset devices then lost their body bias, conducted on every dip, and the pump's output at 300 uA fell from -7.05 V to -5.65 V in a 0.8 us run.

## Fix

The well keeps the two selects gated by l, which only follow a dip, and rests about a threshold under l. The a and b resets and the well selects are nfet_g5v0d10v5, because a and b rise up to 2.5 V above that well, and a third 5 V device gated by the rail ties the well to l while the pump is disabled. The 5 V threshold also keeps the a and b resets off during dips of up to about 0.7 V.
