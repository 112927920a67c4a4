"""Regulation bench: the whole circuit on transistors at 0 and 100 uA on 2 nF.

A pump fit gives the equivalent for the DC start and the pump's start state; each load then runs 2 us with the
pump on transistors, read over the last 0.5 us, with ratings judged from 0.2 us. Run by the sign-off as
`python3 -m maiwell.regulation`.
"""

import sys

import numpy as np

from . import measure, netlist, ratings, sim

RUN = 2e-6
READ = 0.5e-6


def transient(setting, point, state, load, tag):
    body = sim.sources(load)
    deck = sim.write_deck(setting, tag, body)
    body += sim.initial_conditions(sim.scaled(state, point["vneg"]) | point)
    body += sim.saved(deck) + sim.control(f"tran 0.1n {RUN:g}", "rusage trantime", f"write {tag}.raw")
    deck = sim.simulate(setting, tag, body)
    print(f"cpu_s_per_us = {sim.cost(setting, tag, RUN):.4g}")
    return deck, sim.read(setting, tag)


def regulation(setting):
    voc, resistance, state = sim.pump_fit(setting)
    print(f"vth_fit = {voc:.5g}")
    print(f"rout_fit = {resistance / 1e3:.5g}")
    outputs, slopes, lowest, forwards, stresses = [], [], [], [], []
    for load in (0.0, 100e-6):
        tag = f"load{load * 1e6:.0f}u"
        point = sim.operating_point(setting, voc, resistance, load, f"{tag}_dc")
        deck, waves = transient(setting, point, state, load, tag)
        time, vneg = waves["time"], waves["vneg"]
        outputs.append(measure.average(time, vneg, RUN - READ, RUN))
        slopes.append(measure.slope(time, vneg, RUN - READ, RUN) * 1e-3)
        lowest.append(float(np.min(vneg)))
        forward, stress = ratings.measure(netlist.flatten(deck), waves, sim.SETTLE)
        forwards.append(forward)
        stresses.append(stress)
        if load:
            idd = -measure.average(time, sim.supply_current(waves), RUN - READ, RUN) * 1e3
        grid = np.linspace(0, RUN, 2001)
        np.savetxt(setting.folder / f"{tag}_vneg.csv", np.column_stack([grid, np.interp(grid, time, vneg)]),
                   delimiter=",", header="time_s,vneg_v", comments="")
        (setting.folder / f"{tag}.raw").unlink()
    for value in outputs:
        print(f"vout = {value:.6g}")
    print(f"load_reg = {abs(outputs[1] - outputs[0]) * 1e3:.4g}")
    for value in slopes:
        print(f"slope = {value:.4g}")
    print(f"idd = {idd:.4g}")
    print(f"vout_min = {min(lowest):.6g}")
    forward = max(forwards, key=lambda figure: figure.value)
    stress = max(stresses, key=lambda figure: figure.value)
    print(ratings.report(forward, stress))


if __name__ == "__main__":
    sys.exit(sim.run("regulation", regulation))
