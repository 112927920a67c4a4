# Clamp driver leakage on release

## Failure

When en fell with vneg at -6 V on 2 nF, the clamp gate-source voltage rose 0.6 V above its static value, to 1.93 V at ff_hot against the 1.8 V bound. The first cut blamed the clamp's own gate charge and added a 2 pF gate hold, which brought the peak to 1.72 V. The real cause is the driver switch XM7, a pfet_g5v0d10v5 at its minimum length of 0.5 um. With its gate at ground, its source about 1 V up and its drain at the clamp gate near -6 V, it sees about 7 V from drain to source and passes about 150 uA from its body and source into the gate at ff_hot, thirty times the 5 uA limit (clamp alone with vneg held at -6 V, ff_hot, schematic). The device's own drain current reads about 5 uA, so a check of the limiter current alone does not show it.

## Fix

XM7 is 1 um long, and its terminal current stays at the 5 to 6 uA limit. The gate now ramps at the rate the limit and the gate hold set, and its peak is 1.29 V at ss_cold, 1.33 V at tt and 1.34 V at ff_hot in core_disable_tb.sp (schematic). Every other pfet_g5v0d10v5 switch that sees vdd plus 6 V (XM10 in the shunt, XM15 in the clamp) is 1 um long for the same reason.
