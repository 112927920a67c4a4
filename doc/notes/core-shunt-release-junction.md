# Shunt replica junction when en falls

## Failure

With the feed-forward capacitors in the divider, the tap is carried up to about 1.05 V when en falls and the clamp lifts vneg, and the ota turns the shunt driver off sooner than before. The shunt gate then has no path that follows vneg upwards, so it lags the lift and pulls the replica node under vneg. The drain junction of the replica diode XM8 went 0.44 to 0.57 V forward over the corners in the first trial of the capacitors (schematic, 0.35 to 0.51 V without them).

## Fix

The shunt now takes en. While en is low, a quarter of the limit current (XM9) passes a switch (XM10) into a diode-connected nfet_g5v0d10v5 (XM12) in the shunt's p-well, and the device it mirrors (XM11, 16 times its W/L) ties the shunt gate to vneg. The gate and the replica node then move with vneg, and the shunt stays off for the whole lift. A 3 Mohm bleed returns the hold node to vneg once en is high.

The hold drive is one threshold up, so it tracks the corners (0.95 V at ff_hot, 1.02 V at tt, 1.08 V at ss_cold in core_disable_tb.sp). Without XM11 the slower clamp of this revision still drives XM8 0.48 V forward at tt and 0.38 V at ff_hot. With it, the largest forward bias in core_disable_tb.sp, disabling and enabling again, is 0.024 V at every corner (schematic), and none of it is in the shunt.

XM10 is 1 um long. At 0.5 um the same device passes tens of microamperes with vdd plus 6 V across it (see core-clamp-release.md).

## Kick on the limiter

When en rises, XM10 turns off and XM9's drain jumps about 0.7 V to vdd. Its gate-drain capacitance kicked bias_p, and the limiter XM4, which sits in triode with its drain near vdd while the driver is off, passed the kick to its drain. The limiter node went 2.1 mV above vdd at ff_hot, which puts the test_open switch XM5 over its 1.98 V rating. XM9 is now 1 um by 2 um, and bias_p carries a 1.8 pF MOS capacitor (XM13), which keeps the limiter node 0.9 mV under vdd (shunt alone with ctl at 1.2 V, ff_hot, schematic).
