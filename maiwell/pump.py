"""Pump bench: the open-loop pump's Thevenin voltage and output resistance, on 20 pF with the tester's pad.

With the loop closed the load is raised until tap_pad reads 0.1 V, which shows that the pump has left
regulation. The load is then held, test_open rises, and after one window the load steps up by a quarter. Both
points are read over the last 0.4 us of their windows, and ratings are judged from 0.2 us. The tester's
procedure (maiwell.tester) screens the tap_pad readings of the same run, and tester_error compares its output
resistance with the bench's own fit from vneg. Run as `python3 -m maiwell.pump`.
"""

import sys

import numpy as np

from . import measure, netlist, ratings, sim, tester

RAMP = 2e-6
OPENED = 2.4e-6
WINDOW = 3e-6
READ = 0.4e-6
STEP = 1.25
TAP_LEVEL = 0.1
SEARCH_START = 20e-9


def search_load(first_load, rate, vdd):
    """The tester's load: a ramp that stops once tap_pad reads the search level or the loop is opened, then one step."""
    stepped = OPENED + WINDOW
    return f"""
cramp ramp 0 1
rramp ramp 0 1e12
bramp 0 ramp i = {rate:.4g} * (time > {SEARCH_START:g} ? 1 : 0) * 0.5 * (1 - tanh((v(tap_pad) - {TAP_LEVEL}) / 2m)) * 0.5 * (1 - tanh((v(test_open) - {vdd / 2:.4g}) / 50m))
vscale scale 0 pwl(0 1 {stepped:g} 1 {stepped + 10e-9:g} {STEP})
bload 0 vneg i = v(ramp) * v(scale)
.ic v(ramp)={first_load:.6g}
"""


def readings(time, waves, first_load, loads, ends):
    """The tester's readings of the run: the search's start and end with the loop closed, then the open windows
    of the loads, each read up to its end."""
    tap = waves["tap_pad"]
    closed = [(first_load, False, float(np.interp(SEARCH_START, time, tap))),
              (loads[0], False, float(np.interp(OPENED - 10e-9, time, tap)))]
    opened = [(load, True, measure.average(time, tap, end - READ, end)) for load, end in zip(loads, ends)]
    return closed + opened


def pump(setting):
    voc, resistance = sim.pump_estimate(setting.process, setting.vdd)
    expected = (voc - 5.3) / resistance
    first_load, rate = 0.5 * expected, 1.5 * expected / RAMP
    stop = OPENED + 2 * WINDOW
    opening = f"pwl(0 0 {OPENED:g} 0 {OPENED + 10e-9:g} {{vdd}})"
    body = sim.sources(cload="20p", test_tap="{vdd}", test_open=opening) + search_load(first_load, rate, setting.vdd)
    point = sim.operating_point(setting, voc, resistance, first_load, "pump_dc", cload="20p", test_tap="{vdd}")
    deck = sim.write_deck(setting, "pump", body)
    body += sim.initial_conditions(sim.pump_start(deck, point["vneg"]) | point)
    body += sim.saved(deck).rstrip() + " v(ramp) v(tap_pad)\n" + sim.control(f"tran 0.1n {stop:g}", "rusage trantime", "write pump.raw")
    deck = sim.simulate(setting, "pump", body)
    print(f"cpu_s_per_us = {sim.cost(setting, 'pump', stop):.4g}")
    waves = sim.read(setting, "pump")
    time, vneg = waves["time"], waves["vneg"]
    before = time < OPENED
    crossed = np.nonzero(before & (waves["tap_pad"] >= TAP_LEVEL))[0]
    if not crossed.size:
        raise sim.BenchError(f"tap_pad never read {TAP_LEVEL} V before the loop opened: the search load stayed too low")
    load = float(np.interp(OPENED, time, waves["ramp"]))
    loads, ends = [load, STEP * load], [OPENED + WINDOW, stop]
    levels = [measure.average(time, vneg, end - READ, end) for end in ends]
    voc_fit, rout = measure.thevenin((loads[0], levels[0]), (loads[1], levels[1]))
    try:
        screened = tester.screen(readings(time, waves, first_load, loads, ends))
    except tester.TesterError as error:
        # the pump's own rows still stand; tester_error is left unprinted, so its row fails
        print(f"note: the tester procedure refused this run's readings: {error}")
        screened = None
    forward, stress = ratings.measure(netlist.flatten(deck), waves, sim.SETTLE)
    print(f"load_search = {load * 1e6:.5g}")
    print(f"tap_search = {float(waves['tap_pad'][crossed[0]]):.4g}")
    print(f"vout_loads = {levels[0]:.5g}")
    print(f"vout_loads = {levels[1]:.5g}")
    print(f"rout = {rout / 1e3:.5g}")
    print(f"vth = {voc_fit:.5g}")
    if screened:
        print(f"rout_tester = {screened.rout / 1e3:.5g}")
        print(f"nvdd_tester = {screened.nvdd:.5g}")
        print(f"tester_error = {abs(screened.rout - rout) / rout * 100:.4g}")
        verdict = "pass" if screened.passed else f"fail ({'; '.join(screened.reasons)})"
        print(f"note: the tester's verdict is {verdict}")
    print(f"vout_min = {float(np.min(vneg[time >= OPENED])):.6g}")
    print(ratings.report(forward, stress))
    (setting.folder / "pump.raw").unlink()


if __name__ == "__main__":
    sys.exit(sim.run("pump", pump))
