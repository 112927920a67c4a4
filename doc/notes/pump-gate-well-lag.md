# High-side well above the boosted gate

## Failure

The precharge, gate reset and gate tie of each stage have a diffusion on the boosted gate node (ga, gb) and sit in the high-side well. With the first 100 MHz stage, whose well had a single select to its node gated by h, the gate node fell up to 0.37 V under the well at tt (benches/blocks/pump_tb.sp, 300 uA, from the schematic), 0.34 V at ss_cold (150 uA) and 0.43 V at ff_hot (600 uA). The gate is charged through the precharge device, which is itself near its threshold, and lags its rising node by 0.2 to 0.3 V near the end of the edge, while the select and the node's junction capacitance lift the well to h less one threshold ahead of it. After the boost the gate again returned below the well.

## Fix

The well is tied to its node through a 5 V select gated by the opposite node, which is off before the node rises, and through a low-threshold select gated by h, which carries the falling edge. A third select gated by h ties the well to the gate node, so the well rises no faster than the gate. A standard-threshold device from h to the gate, gated by the node, brings the gate to h itself once the node overshoots h, so the boost starts from h and the gate ends above the well.

| Trial (pump_tb, 1 us from -6 V, tt 300 uA unless stated) | vneg | Largest high-side forward |
|---|---|---|
| first 100 MHz stage | -6.79 V | 0.37 V, gate under well on the rising edge |
| well to gate, lvt 2 um gated by the node (v1) | -6.78 V | 0.21 V; ss_cold 150 uA -6.21 V |
| same, 6 um | -6.79 V | 0.23 V, the well is lifted above h during the boost |
| v1 with a standard-threshold select gated by h | -6.79 V | 0.19 V, gate under well after the boost |
| both selects standard threshold | -6.78 V | 0.21 V |
| well to gate gated by h (lvt 2 um), select standard | -6.78 V | 0.20 V |
| well to gate gated by h, 8 um, with 6 or 12 um precharge | -6.77 V | 0.12 V; select lvt 0.11 V |
| same, select standard 4 um (v5b) | -6.76 V | under 0.1 V; ss_cold 150 uA collapses (-5.29 V and rising) |
| select by the opposite node (5 V), well to gate 8 um | -6.76 V | 0.14 V; ss_cold collapses |
| plus a tie from the well to h gated by the gate | -6.75 V | 0.28 V, rejected |
| select by the opposite node, well to gate 2 um, gated by node or by h | | ss_cold 150 uA -5.81 V and -5.65 V, rejected |
| v1 with a lvt precharge from h gated by the node | -6.13 V | 0.26 V, the precharge drains the boost while the node overshoots |
| same with a standard-threshold precharge (v11a) | -6.75 V | 0.20 V; ss_cold 150 uA -6.76 V |
| v11a with the select by the opposite node and the well to gate gated by h (v12) | -6.74 V | 0.17 V on the falling edge; ss_cold 0.13 V |
| v12 with a 2 um lvt select gated by h beside the 5 V select (adopted) | -6.72 V | under 0.1 V at tt, 0.16 V at ss_cold (150 uA), 0.22 V at ff_hot (600 uA) |
| adopted stage with both h-gated selects at standard threshold | | ss_cold 150 uA -6.72 V, 0.16 V, no change |
| adopted stage with 100 fF from each well to h | | ss_cold 150 uA -6.31 V, gate lag gone, rejected for the lost output |
| adopted stage with 50 fF from each well to its gate | | ss_cold 150 uA -6.50 V, the well rises 0.38 V above h in the boost, rejected |
| adopted stage with a 16 um diode clamp | -6.69 V | ss_cold 0.19 V, rejected |
| well-to-gate device 4 um instead of 2 um (adopted) | -6.72 V | under 0.1 V; ss_cold 150 uA -6.69 V and 0.12 V; ff_hot 600 uA -5.77 V and 0.17 V |
| well-to-gate device 6 um | | ss_cold 150 uA -6.65 V and 0.10 V, not kept for the lost output |

The wide well-to-gate device drains the boost into the well at ss_cold, because the well rests a standard threshold under h, so it is kept at 4 um. The well is lifted mostly by the junction capacitance of its rising node, and the boost also lifts it through the gate of the high-side switch. That lift is what keeps the switch's body bias low during the boost, so holding the well down with a capacitor costs output at ss_cold.

## Present state

Not met. With the adopted stage and the l node reservoirs (pump_tb, two loads per corner, schematic) the worst high-side junction is 0.10 V at tt and 200 uA and 0.13 V at 400 uA (stage 1, a well above its falling node), 0.13 and 0.12 V at ss_cold (100 and 200 uA, stage 1, gate behind the well at the end of the rising edge) and 0.15 V at ff_hot (450 and 700 uA, stages 1 and 6). At ff_hot the l node above a stage recovers from its dip during the boost, the well follows h up, and the gate returns to its level from before the boost. While the pump starts from ground at ss_cold the same happens in stage 3 with 0.45 V (pump-enable-first-edge).
