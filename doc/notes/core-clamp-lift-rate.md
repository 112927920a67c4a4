# Clamp lift against the pump ladder

## Failure

The first cut's clamp lifted vneg from -6 V to ground in 0.43 us to 1/e of its start at tt, and part of that speed came from the driver leakage described in core-clamp-release.md. The pump ladder (six 50 kohm segments while disabled, 6 pF on every inner node, modelled in core_disable_tb.sp) cannot follow that. l5 was left 1.72 V under vneg and l4 0.71 V under l5, against a stage step of about 1 V (core_disable_tb.sp, tt, schematic).

## Shape of the lift

The ladder was driven with ideal lifts of vneg to compare shapes. The largest reversal between l5 and vneg was 0.68 V for an exponential of 1 us, 0.94 V at 0.7 us and 1.21 V at 0.5 us. Linear ramps are worse for the same duration (1.88 V over 1 us, 1.20 V over 2 us, 0.87 V over 3 us), and so are raised-cosine ramps (1.28 V over 2 us). A lift that moves fastest at the start, while the inner nodes still sit a full stage step apart, is best. A plain gate ramp on a large clamp does the opposite, because the saturated clamp current grows with the gate and the lift accelerates towards its end.

## Fix

The clamp is split in two devices in the same p-well. The soft clamp (XM8) has about 340 ohm of res_high_po in series with its drain, so once its gate is up the lift is close to an exponential of 2 nF times that resistance. The main clamp (XM11) has its gate behind 1 Mohm and 0.5 pF, so it comes on about 1.5 us later, when vneg is within a few hundred mV of ground, and it sets the on resistance of 25 to 28 ohm (clamp_tb.sp). The gate hold is 1 pF, and with the 5 uA limit the soft clamp starts to conduct about 0.45 us after en falls.

| Corner | Delay to 5% of lift | 5% to 63% of lift | en falling to vneg above -20 mV | l5 under vneg, worst |
|---|---|---|---|---|
| ss_cold | 0.50 us | 1.31 us | 3.36 us | 0.75 V |
| tt | 0.47 us | 1.15 us | 3.30 us | 0.74 V |
| ff_hot | 0.45 us | 1.12 us | 3.45 us | 0.70 V |

Figures are from core_disable_tb.sp (schematic). The next pair down (l4 to l5) reverses by at most 0.34 V. With 100 uA forced each way 3 us after en falls, vneg sits at +3.8 to +4.3 mV and -2.8 to -3.1 mV.

The soft path carries 5 to 8.5 mA at the start of the lift, about 1.5 mA per um of width in its resistors, which the layout must check against the poly current rating.
