# Boost phases pulled under vss by the pump

## Failure

In every whole-circuit bench the worst voltage over rating is the drain to source of the boost output pfets
XMP36 and XMP46: 1.16 of rating at ff_hot in the regulation, pump and disabled benches and up to 1.05 at tt
(whole CI run, schematic). qa and qb are pulled under vss while they rest low. The clock driver's own deck,
with the boost load as a plain 1.2 pF, gives 1.03 at ff_hot.

## Cause

Each boost phase carries six boost capacitors. When a pumping node falls, its boosted gate follows it down
by about a clock step through the gate reset and precharge devices, and the boost capacitors pass that step
into qa, against the 14 um output nfet that holds it low.

## State

Not fixed, and no variant has been run yet. A wider output nfet, or a clamp from each boosted gate's fall
that does not reach the boost phase, are the obvious candidates; either must keep the boost pulse and the
supply current of pump-supply-current.
