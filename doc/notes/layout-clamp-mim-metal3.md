# Clamp layout: the two gate-hold capacitors

## Failure

Magic reported capm.11 (MIM capacitor to unrelated Metal3 under 1.34 um) twice, between XC1's top
edge and XC2's bottom-plate pad.

## Cause

XC2 stood 2.6 um above XC1's capm. mim() brings the bottom plate down to a pad 1.4 um below the
capacitor, so that pad's Metal3 ended 1.2 um from XC1, and the rule counts it as unrelated, although
both bottom plates are vneg.

## Fix

XC2 moved up to 3 um above XC1's capm, which leaves 1.6 um from XC1 to XC2's pad.
