# Enabling from ground

The pump starts from every node at ground in benches/blocks/pump_enable_tb.sp (schematic, 100 uA on 20 pF, vneg held at ground by a 100 ohm clamp stand-in until en rises, ideal phases whose first edge is pa falling). With every well diode at its token size the deck runs 1.2 us in about 40 CPU s at each corner.

| Corner | vneg at 0.6 us | vneg at 1.0 us | Largest l over its h after the first edge | Forward, whole run | Forward after 0.8 us | Stress, whole run |
|---|---|---|---|---|---|---|
| tt | -4.66 V | -7.04 V | 0.56 V (vneg over l5) | 0.84 V | 0.16 V | 1.06 |
| ss_cold | -3.28 V | -5.14 V | 0.58 V (vneg over l5) | 0.85 V | 0.45 V | 0.96 |
| ff_hot | -5.97 V | -8.37 V | 0.52 V (vneg over l5) | 0.80 V | 0.18 V | 1.16 |

Before the l node reservoirs (pump-edge-dip) vneg reached -7.64, -5.80 and -8.87 V at 1.0 us, l rose up to 0.80 V over its h, and the forward bias after 0.8 us at ss_cold was 0.35 V.

Every stage starts and no stage latches, but two figures miss.

## Forward bias at the first edges

At the first falling edge every node sits at its l, so the low-side switch of the falling node has its gate at l and conducts only once the node is a threshold under l. The node falls to about 0.85 V under l, held there by its own junction to the low-side well. Each internal l node carries much less capacitance than the 20 pF output and is pulled down further, so vneg sits up to 0.58 V over l5. This lasts for the first few edges, until the stage steps have built up. Later in the run the worst figure is the boosted gate under its well in stage 3 at ss_cold (0.45 V), because h rises by about 0.4 V during each boost while the stage is still filling.

## Level while disabled

Before en rises the l nodes sit above ground with vneg clamped, which forward-biases the l wells against the deep n-well. Each stage's reset rail source feeds about 1.4 uA at tt into its own l, and the disabled ladder carries it to the ends. With 27 kohm disabled segments this was 0.15 to 0.25 V at tt and up to 0.41 V at ff_hot. With the present 7 kohm segments (pump-disable-ladder) it is 0.05 to 0.08 V at tt and ss_cold and 0.09 to 0.15 V at ff_hot.

## Present state

The forward bias of the first edges and the order figure are not fixed, and the disabled level still misses at ff_hot. The ff_hot run also puts 5.5 V across a stage 6 MIM at the end (stress 1.10), because the bench has no shunt and vneg passes -8.7 V.
