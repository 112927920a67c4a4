# Pump load line

## Bench

`make pump-load-line` runs maiwell/loadline.py at tt, ss_cold and ff_hot and draws doc/plots/pump_load_line.png
from build/load-line/CORNER/points.csv. Each run is the pump fit's deck with another load: pump and clock driver
alone on schematic transistors (sim.PUMP_ALONE), 20 pF, clocks and supplies from sim.sources, the start state
from sim.pump_start at the corner's open-circuit level, the block decks' corner headers (build/corners/) and the
sign-off's [spice] options. Four loads from 0 to a top load are held 2, 2.5, 2.5 and 3 us and read over the last
0.4 us of each; the drift is that reading less the 0.4 us before it.

A Python driver serves better than a block deck here. The fixture's top instance is the whole maiwell cell, and
sim.sources swaps it for the pump alone while sim.pump_start places the start state from the deck's own nodes,
so the driver repeats the pump fit's deck without copying it. A block deck would need a hand copy of the fixture
and a start-state file per corner. The simulation costs the same either way.

The pump alone at no load runs to -7.7 to -10.4 V, far past the -6.5 V that the regulated circuit never passes.
The curve is characterisation only.

## Results

Schematic, from `make -j2 pump-load-line` at the commit that adds this note.

| Corner | 0 uA | second load | third load | top load | straight-line fit | largest residual |
|---|---|---|---|---|---|---|
| tt | -9.390 V | 180 uA: -7.545 V | 360 uA: -5.697 V | 540 uA: -3.604 V | 9.44 V behind 10.67 kohm | 98 mV |
| ss_cold | -7.730 V | 133 uA: -6.693 V | 267 uA: -5.296 V | 400 uA: -2.941 V | 8.03 V behind 11.82 kohm | 419 mV |
| ff_hot | -10.358 V | 247 uA: -8.092 V | 493 uA: -5.863 V | 740 uA: -3.381 V | 10.40 V behind 9.39 kohm | 98 mV |

The drifts are under 12 mV except three points. ss_cold's open circuit drifted -21 mV, because the approach to
the open-circuit level is slow at the cold corner. The top loads of tt and ss_cold drifted 22 and 71 mV. Past
about -4 V the stages begin to collapse and the slowest mode lengthens, so those points read somewhat more
negative than settled. ss_cold bends most: its slope rises from 7.8 kohm in the first step to 17.7 kohm in the
last, and a straight line does not describe it.

The fits are taken over the whole line, so they differ from the regulation bench's pump fit near -6.3 V (9.21 V
behind 9.82 kohm at tt).

## Settling and cost

A first run at tt held six loads from 0 to 696 uA for 3 us each and took 16.6 CPU minutes, at 55 CPU s per
simulated microsecond. Up to 418 uA every drift was under 2.5 mV, with a slowest mode of about 0.4 us after each
step. 557 uA read -3.20 V and was still drifting 40 mV, and 696 uA pulled vneg to -0.05 V. Three corners at such
steps would take about 50 CPU minutes. A second run held five loads 2 us each, and its drifts reached 44, 37 and
36 mV at tt, ss_cold and ff_hot. The committed steps keep the target near 25 CPU minutes: `make -j2
pump-load-line` took 1575 CPU s for the three corners while other runs shared the machine, at 46 to 59 CPU s per
simulated microsecond.
