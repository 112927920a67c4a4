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

At 56 um the boost outputs no longer set the figure.

A third trial, on a copy of commit 47fab9d, took the 56 um output nfets with the pre-driver scaled to
match (XMN37/XMP34 3/2.4 um, XMN38/XMP35 5/5 um) and ran the regulation bench at tt and ff_hot and the
pump bench at ff_hot (`signoff sim`, schematic):

| Bench, corner | stress | Worst pair | supply current |
|---|---|---|---|
| regulation, tt | 0.978 | | 4.013 mA, over the 4 mA row |
| regulation, ff_hot | 1.059 | stage 1 pair XMla, drain to gate | |
| pump, ff_hot | 1.06 | stage 1 pair XMla, drain to gate | |

The clock driver's deck (`python3 -m maiwell.blocks benches/blocks/clkdrv_tb.sp`) gave a boost pulse of
2.01 ns at ss_cold with that pre-driver, and 2.14 ns with it skewed to slow the fall of q (XMN38 6 um,
XMP35 3.5 um). The block's supply current rose by 43 to 47 uA at tt, as the whole circuit's did.

## State

Not adopted. The wider nfets move the worst stress from the boost outputs to the stage 1 pair, which
stays at 1.06 of rating at ff_hot (doc/notes/pump-edge-dip.md), so the stress rows stay missed, while the
supply current row, met by 0.8%, would be missed. The stress rows stay pending with 1.16 as built and
1.06 as the best figure of these trials.
