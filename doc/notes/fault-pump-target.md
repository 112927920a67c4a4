# Planted pump fault aimed at the stability bench

## Failure

To shorten CI, the planted fault order_device_reversed was aimed at spec:phase_margin, whose bench runs only
the 2 us pump fit on transistors. In the clean-clone CI run of commit bcfa681 the fault group failed: with
the pump dead, the stability bench stopped with "the loop gain is below 1 at the lowest frequency" at every
corner, and the sign-off reported that no item of phase_margin went from pass to fail.

## Cause

The sign-off counts a fault as caught only when a row's figure fails, and a bench that stops gives the row
no figure at all.

## Fix

The fault is aimed at vout_typical again, on the regulation bench at tt, which reads the dead pump's output
as a figure.
