# Boost capacitor rating in stages 4 to 6

## Failure

The boost capacitor sits between ga, close to h, and qa, which swings between 0 V and VDD. In stage 6 that is up to 7 V, and the first stage 6 run showed 5.27 V across a single cap_mim_m3_1 at ss_cold.

## Fix

pump_stage_hv builds each boost capacitor from two cap_mim_m3_1 of 290 fF in series, with the bottom-plate load of the upper one on the middle plate.
