# Shunt layout: hvi over the isolated p-well

## Failure

In a test cell with an nfet_g5v0d10v5 in devices.isolated_pwell, Magic reported hvi.5 + nsd/psd.5 (MV
diffusion to LV nwell under 0.825 um) 24 times along the p-tap ring inside the well.

## Cause

The p-tap ring is a 5 V tap with its own hvi, 0.6 um inside the nwell ring that isolated_pwell draws.
That nwell has no hvi, so Magic takes it as a 1.8 V nwell, which must stay 0.825 um from 5 V diffusion.

## Fix

One hvi shape covers the whole isolated well with its nwell ring and deep n-well, which makes the ring a
5 V nwell. The shunt and the clamp both draw it, and the p-tap ring keeps its 0.6 um from the ring.
