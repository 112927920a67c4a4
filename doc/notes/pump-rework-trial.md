# Rework of the pump wells, tried and not yet adopted

The regulation run at tt (commit d240f5f) put 0.81 V of forward bias on a stage 1 gate reset, whose drain gb fell under the high-side well whb, and 3.8 V between gate and body of a low-side switch, whose well drifts down because its single select only pulls it down. A rework was tried on a pump and clock driver deck at tt (20 pF, about 400 uA, vneg near -5.9 V, figures from maiwell.ratings after the first 0.4 us). It is not in this revision, because it was not run on the whole circuit or at ss_cold and ff_hot.

| Change tried | Effect on the deck |
|---|---|
| three selects per low-side well: to l while its node is high, to the node while the other node is high, and the old select gated by l (lvt) | the downward drift stopped; stress fell from 1.45 to 1.03 of rating |
| gate resets 8 um wide instead of 2 um | the gate node follows its node's rise and no longer sits under the well before the boost |
| reset block a/b resets and well selects as nfet_g5v0d10v5, with a tie from the well to l gated by the rail | the reset well stays under l while pumping |
| reset well following whichever of a and b is low | rejected: the well rose 0.16 V above l and the output at 300 uA fell from -7.05 V to -5.65 V |
| high-side well tied to h, a select from that well to the gate node, a separate well for the gate reset | rejected: 0.75 V forward, a drained boost, 0.84 V forward |

Forward stayed at 0.26 V on that deck, and the worst remaining junctions and pairs sit in stages 4 to 6. The six stage steps at about 400 uA were 1.46, 1.37, 1.28, 0.69, 0.64 and 0.47 V from ground to vneg, and building stages 4 to 6 from single capacitors moved them only to 0.85, 0.77 and 0.54 V. A stage with a small step has a large transfer step, so its node overshoots h by up to 1.45 V before the boost and dips 0.56 V under l before the other node turns its low-side switch on. The internal l nodes carry only device and wire capacitance and dip by 0.3 to 0.6 V at every edge, because the stage above pushes charge into them about 0.6 ns after the main edge. The next attempt must start the high-side transfer with the main edge, or give each l node enough capacitance to carry one transfer (about 1.2 pC) with a dip under 0.1 V.

The clock driver's NAND stacks also take internal nodes about 0.5 V under vss on the same deck, so the whole circuit's forward figure cannot fall under 0.5 V until the clock driver is mended too.
