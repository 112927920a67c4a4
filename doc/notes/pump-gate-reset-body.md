# Gate reset with body effect

## Failure

The reset device from ga to a was first placed in the low-side well, which rests about one threshold under l. Its source (ga) then sits a whole stage step above its body, its threshold rises to about 0.8 V, and ga precharged to about h - 0.75 V. The boosted gate-source voltage of the high-side switch fell under 0.9 V at tt.

## Fix

The reset sits in the high-side well, whose select device holds it at about h - Vth during the high phase, so the reset's source and body are close. The reset uses nfet_01v8_lvt, now at w = 8 um (see pump-gate-precharge-lag), so that the precharge ends closer to h - Vth within the rising edge.
