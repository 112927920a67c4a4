# OTA layout: tap contacts off the 5 nm grid

## Failure

The first run of layout/ota.py stopped in tap() with "licon off the 5 nm grid" while drawing the
substrate tap under the load array, a strip 129.135 um long.

## Cause

tap() and vias() centre their cut arrays in the box they are given. When a side of the box is an odd
number of 5 nm steps, the spare space splits into halves that are off the grid and box() refuses them.

## Fix

Every box handed to tap() or vias() in the OTA is a whole number of 10 nm on each side; the strip
now ends at 132.640 um instead of 132.635 um.
