# Shunt layout: vneg end of the hold bleed

## Failure

LVS found the vneg end of XR4 unconnected: a net in the layout with one res_high_po end only.

## Cause

The end was dropped in Metal4 straight down onto the top of the p-tap ring at its own x, but XR4 ends
at x = 113.7 um, past the ring's right side at 111.7 um, so the drop landed on no metal.

## Fix

vneg has its own track in the channel, joining XR4's end to a via stack on the top side of the well's
p-tap ring.
