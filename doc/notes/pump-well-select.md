# Switch well select

## Failure

A body-select pair gated by the two channel terminals leaves a dead zone of one threshold. During the non-overlap time a pumping node sits under l by the transfer step (0.2 to 0.6 V) while the pair holds the well at l, so the node's junction is forward-biased by the step.

A select gated by the higher terminal alone keeps the well about one threshold under that terminal and follows any deeper dip, so in steady pumping every junction is reverse-biased. Its weakness is that the well never moves down on its own. When l moves down (start-up, or a lighter load after a heavy one) the well is left up to 0.66 V above l until a dip of more than a threshold pulls it along.

Adding a tie from the well to its node gated by the opposite node (a tied while b is high) did not help. With 1 ns edges and 200 ps of non-overlap the tie is still on while the node starts to rise, and it dragged the well up to 0.6 V above l.

## Present state

The stage uses the single select gated by the higher terminal. The forward figure is not met (see the pump bench figures). A well that follows l downward without following the node upward needs a select whose gate is above both terminals only while the node is low, and no stage port carries such a signal.
