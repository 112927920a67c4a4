# Clamp release when en rises

## Failure

With the main clamp's gate behind 1 Mohm and 0.5 pF, the clamp gates were returned to vneg only by the driver's gate resistor and the 1 Mohm bleed when en rose. The main gate was still at 0.88 V 1.5 us after en rose, and the clamp held vneg at -0.13 V against the pump, where the earlier single clamp let it reach -0.47 V (enabling case of core_startup_tb.sp with 100 uA and 2 nF, tt, schematic).

## Fix

While en is high, a 2 uA current (XM14, XM15) into a diode-connected nfet_g5v0d10v5 (XM16) turns on two switches (XM17, XM18) that tie both clamp gates to vneg. The gates are then at vneg within 0.5 us of en rising, and vneg is at -0.57 V 1.5 us after en rises at tt. en_bar comes from a thick pfet and a 1 Mohm pull-down, because a thin inverter's nfet saw en_bar a few mV above vdd as en fell, over its 1.98 V rating at ff_hot.

When en falls, the release node must follow vneg up, or the drain junction of XM16 goes forward (0.54 V at tt in core_disable_tb.sp before the change). XM19, gated by the clamp gate, ties it to vneg once the gate is up. XM19 is 20 um long, so the 2 uA release current still wins against it when en rises with the clamp gate up. The largest forward bias in core_disable_tb.sp, which disables from regulation and enables again, is now 0.024 V at every corner, and it comes from the enabling edge (schematic). The release current flows from vdd into vneg while enabled, about 2 uA that the pump supplies.
