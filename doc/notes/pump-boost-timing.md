# Pump boost lost to the gate reset

## Failure

With qa crossing 50% 150 ps after pa and a 1 ns qa edge, most of the boost was lost. The gate reset (gated by h) still conducts while a is below h - Vth, so any rise of qa in that time is passed straight into the pumping capacitor. One side of each stage settled in a state where a never reached h, its gate was never boosted and the side stopped pumping.

## Fix

The bench drives qa from the 50% point of the pa edge with a 0.3 ns edge, and qa has fully fallen 150 ps before pa starts to fall (qb likewise inside pb). The clock driver must meet the same timing: the boost rises only after the main phase is past its midpoint, and ends before the main phase starts to fall, not 150 ps before its midpoint.
