# Shunt layout: nwell around the 5 V pfet taps

## Failure

Magic reported diff/tap.19 (nwell overlap of an MV n-tap under 0.33 um) 289 times along the tap ring
of the XM6 and XM10 nwell.

## Cause

The nwell was the ring's outline grown by 0.18 um, the overlap of a 1.8 V tap. The ring's taps are
under hvi, so they are 5 V taps and need 0.33 um.

## Fix

The nwell and its hvi are the ring's outline grown by 0.33 um. The clamp's 5 V pfets were drawn the same
way from the start.
