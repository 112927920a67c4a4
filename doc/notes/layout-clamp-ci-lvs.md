# Clamp layout taken mid-edit

## Failure

A clean-clone CI run of commit 1530cb0 stopped after 7 s: `signoff extract` found the core's layout
unlike its schematic (one MIM and three nfet_g5v0d10v5 short, xclamp/gate and xclamp/release unmatched).

## Cause

layout/clamp.py was committed while it was being reworked, between a version that matched and the next.
The full core had matched its schematic with the earlier version (`signoff run signoff/core.toml`).

## Fix

The matching version is back in layout/clamp.py (commit ad2067d), and `signoff run signoff/core.toml`
passes drc, lvs, pex, core_vout and the layout fault again before any commit that touches layout/.
