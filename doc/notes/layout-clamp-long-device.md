# Clamp layout: XM19 across the well's tap ring

## Failure

Both decks reported a cluster of errors of some 15 rules at one place on the right side of the isolated
well (tap spacing, poly overhang, hvntm width and more), and LVS found release shorted to vneg with one
nfet_g5v0d10v5 missing.

## Cause

The well's width was set by the clamp transistors XM8 and XM11. XM19 (w=1, l=20) is a single 20.6 um
gate that starts further right, so its drain ran onto the p-tap ring at vneg.

## Fix

The well's right edge now follows the longer of XM11 and XM19, which widens it by about 1 um.
