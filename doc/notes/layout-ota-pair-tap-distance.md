# OTA layout: pair rows too far from their well tap

## Failure

Magic reported LU.3 (p-diff within 15 um of an n-tap) twelve times in the lower row of the input pair
once each pair unit was drawn as a single 10 um finger.

## Cause

The pair's well tap ran above the upper row. With 10 um fingers the rows stand about 13 um apart, so the
bottom of the lower row was 23.7 um from the tap.

## Fix

The tap now runs between the two rows, 0.3 um from the metal of each, and every point of both rows is
within 11.5 um of it. The rows stand 0.8 um further apart to make room. The dummy straps at the row ends now
run from the lower row's source bus to the upper row's drain bus and tie to the tap on their way.
