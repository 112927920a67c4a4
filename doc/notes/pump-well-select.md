# Switch well select

## Failure

A body-select pair gated by the two channel terminals leaves a dead zone of one threshold. During the non-overlap time a pumping node sits under l by the transfer step (0.2 to 0.6 V) while the pair holds the well at l, so the node's junction is forward-biased by the step.

A select gated by the higher terminal alone keeps the well about one threshold under that terminal and follows any deeper dip. Its weakness is that the well never moves up on its own once a dip has pulled it down. In the regulation run at tt the stage 3 low-side well wlb sat far enough under l that the switch gated by a saw about 3.9 V from gate to body, and the pump and clock driver deck showed the low-side wells 0.75 V under l.

Tying the high-side well to h through a device gated by its own node, so that it follows h during the overshoot, failed as the note on the dead zone predicts. The well was left at h when the node fell, and the high-side junctions were forward-biased by up to 0.75 V.

## Fix

Each low-side well has three selects. One ties it to l and is gated by its node, so it holds the well at l while the node is high. One ties it to its node and is gated by the other node, so it holds the well at the node while that node is low. The select gated by l remains, as a low-threshold 4 um device, to follow a dip that starts before the other node has risen. The high-side well keeps its single select gated by h, now a low-threshold device, so it rests closer under h.

## Present state

At tt with vneg held near -6 V the low-side wells stay within about 0.2 V of the lower terminal, against 0.75 V before. The forward figure is still above 0.1 V (see pump-stage-step-spread). The well follows its node's ripple in the low phase, and the node can sit above a dipping l, so a low-side well still rises up to 0.2 V above l for about 0.2 ns. A stage 6 node dips 0.56 V under l before the other node has risen, and its well lags by about 0.24 V.

## 100 MHz pump

The 100 MHz stage drops the low-side selects and ties each low-side well to l, so a falling node's dip under l shows directly as forward bias (see pump-edge-dip). The high-side wells are described in pump-gate-well-lag.
