# Power-up overshoot with no load

## Failure

Powered up from every node at ground with no load, at ff, 1.98 V and -20 C with the passives high, vneg
passed -6.5 V. The powerup bench (pump fitted at that point to 9.562 V behind 7.336 kohm, extracted core,
`signoff sim signoff/maiwell.toml powerup --corner ff_hot --at temp=-20`) read -6.576 V at 20.0 us and
-6.073 V at 60 us. A deck of the core alone with the same equivalent following vdd (schematic, run by hand)
read -6.526 V. The rows at the three corners run 100 uA and did not show it.

## Cause

While the tap sits far above ground the input pair steers its whole 2 uA tail into the right-hand load. The
left-hand load then carries nothing, its fifth-scale mirror XM11 rests at vdd and the node between the stages
falls to about 0.1 V, where XM13 is off. When vneg passes -6.0 V the left load's current has to pull the gate of
XM11 and XM12, about 2.7 pF, down from vdd before XM12 sources into the first node, and that node then climbs
0.55 V to XM13's threshold. In the core-alone deck the first node was still at 0.13 V 1.7 us after the tap
crossed ground and near XM13's threshold only 2.8 us after it, while the pump's excess of about 0.45 mA
moved the 2 nF by 0.2 V/us. The Miller charge clamp (XM19, XM20) never acted: at -20 C the output clamp XM15
holds the ota output under the replica's threshold.

## Attempts

Core-alone deck at ff, 1.98 V and -20 C with no load, schematic, lowest vneg; offset sigma from ota_mc_tb (30
seeds, tt, 1.16 mV as built):

| Variant | Lowest vneg (V) | Offset sigma (mV) | Decision |
|---|---|---|---|
| as built | -6.526 | 1.16 | |
| ideal 0.5 uA bleed into each load | -6.191 | 1.42 | shows the cause |
| ideal floor of 0.5 V on the first node, no bleed | -6.284 | | no floor without leakage into regulation |
| pfet bleeds W2 L8, 0.5 uA | -6.195 | 1.67 to 1.79 | rejected, offset |
| the same with XM20 as W0.5 L10 to make room in the pfet row | -6.087 | 1.79 | rejected, see below |
| W2 L8 bleeds and no XM20 | -6.312 | | rejected |
| pfet bleeds W1 L8, 0.25 uA, XM20 as W0.5 L10 | -6.142 | 1.56 | rejected, see below |
| pfet bleeds W1 L8, 0.25 uA, XM20 as built | -6.242 | 1.59 | adopted |

The narrow XM20 is two to four times stronger than the W1 L20 one in weak inversion, and in core_startup_tb
at ff_hot, with the W1 L8 bleeds, its feed pushed the Miller capacitor hard enough to lift the ota output to 2.37 V, over vdd and
over XM13's rating.

## Fix

XM21 and XM22 take their gate from bias_p and feed 0.25 uA into each load, so neither side of the first
stage is ever cut off. They sit in a pfet row of their own above the nfet row of the ota, and their drains
reach the pair's bars over metal 4. With the drawn and extracted core the powerup bench reads -6.306 V at
19.7 us and -6.046 V at 60 us (same point, same fit). In the block decks the phase margins rose by 0.8 to 3.2
degrees and the dc loop gain fell by about 1.5 dB at every corner (core_tb), the ota's supply rose from 5.2
to 5.8 uA (ota_tb, tt), and core_startup_tb's start-up cases at the three corners end within 8 mV of their
former values at 80 us.

The offset sigma rose from 1.16 to 1.59 mV, over the 1.5 mV of the plan's error budget, since every nfet
mirror's mismatch now acts on 1.25 times the pair's current. The vout_3sigma stretch row reads it.

After the dip vneg recovers over tens of microseconds, the slow mode of the ota's nulling zero.
