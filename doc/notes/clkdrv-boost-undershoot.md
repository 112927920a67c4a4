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

## Attempts

The regulation bench at ff_hot (`signoff sim`, schematic, on copies of commit 94e0f09) with wider boost output
nfets XMN39 and XMN51:

| Output nfets | stress | Worst pair |
|---|---|---|
| 14 um, as built | 1.16 | XMP36 drain to source |
| 28 um | 1.10 | XMP46 drain to source |
| 56 um | 1.06 | the stage 1 cross-coupled pair, drain to gate |

At 56 um the boost outputs no longer set the figure. Neither width is in the design yet: the larger input
capacitance loads the boost pre-driver, whose edges and the supply current at tt (0.8% under its row) were
not run again.

## State

Not fixed. A 56 um output nfet with a scaled pre-driver, checked for its boost pulse and for the supply
current of pump-supply-current, is the next step; the pump's own pair then sets the stress at ff_hot.
