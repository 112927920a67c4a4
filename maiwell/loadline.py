"""The pump's load line: pump and clock driver alone on 20 pF, as the pump fit builds them, under a stepped load.

Usage: python3 -m maiwell.loadline run CORNER FOLDER
       python3 -m maiwell.loadline plot RUNS OUT.png

A run simulates the schematic cells at one of the block decks' corners (build/corners/, from `make all`) with
the sign-off's [spice] options, and writes FOLDER/points.csv. The plot reads RUNS/CORNER/points.csv of the
three corners and draws each corner's points with its straight-line (Thevenin) fit.

The pump alone at no load runs far past -6.5 V, which the real circuit never allows: there the shunt holds vneg
at -6.0 V. The curve is characterisation only, and its open-circuit end is not an operating point of the IP.
"""

import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import measure, netlist, rawfile, sim

CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("clkdrv", "pump_stage", "pump_stage_hv", "pump_reset", "pump")
# open-circuit level and top load of each corner, from first runs with 3 us and 2 us steps; the top places vneg
# near -3.5 V, since further on the stages collapse and a step takes well over 3 us to settle (557 uA at tt still
# drifted 40 mV in the last 0.4 us of 3 us, and 696 uA pulled vneg to ground)
LEVELS = {"tt": (-9.39, 540e-6), "ss_cold": (-7.70, 400e-6), "ff_hot": (-10.36, 740e-6)}
# The slowest mode after a step is about 0.4 us at tt and longer near the top, so the loaded steps get 2.5 and
# 3 us. The first step starts at the open-circuit level and needs least.
HOLDS = (2e-6, 2.5e-6, 2.5e-6, 3e-6)
READ = 0.4e-6
EDGE = 10e-9
# a point whose last two reads differ by more than this has not settled
DRIFT = 10e-3
TARGET = -6.0
COLUMNS = "load_a,vneg_v,drift_v"


class LoadLineError(Exception):
    pass


def stepped(values, holds=HOLDS):
    if len(values) != len(holds) or not len(values):
        raise LoadLineError(f"{len(values)} loads for {len(holds)} holds")
    ends = np.cumsum(holds)
    points = [f"0 {values[0]:.4g}"]
    for index, value in enumerate(values):
        if index:
            points.append(f"{ends[index - 1] + EDGE:g} {value:.4g}")
        points.append(f"{ends[index]:g} {value:.4g}")
    return "pwl(" + " ".join(points) + ")"


def settled(time, vneg, end, read=READ):
    """(level, drift): vneg averaged over the read before end, and its change from the read before that."""
    level = measure.average(time, vneg, end - read, end)
    return level, level - measure.average(time, vneg, end - 2 * read, end - read)


def options():
    with open(sim.ROOT / "signoff/maiwell.toml", "rb") as stream:
        return tomllib.load(stream)["spice"]["options"]


def run(corner, folder):
    if corner not in LEVELS:
        raise LoadLineError(f"no levels for a corner named {corner}")
    header = sim.ROOT / "build/corners" / f"{corner}.spice"
    if not header.is_file():
        raise LoadLineError(f"{header} is missing: run make all")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text("".join((sim.ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS))
    setting = SimpleNamespace(folder=folder, header=header, cells=cells)

    start, top = LEVELS[corner]
    currents = np.linspace(0, top, len(HOLDS))
    ends = np.cumsum(HOLDS)
    stop = float(ends[-1])
    body = f".options {options()}\n" + sim.sources(cload="20p", cell="pump_alone") + sim.PUMP_ALONE
    body += f"iload_steps 0 vneg {stepped(currents)}\n"
    deck = sim.write_deck(setting, "load_line", body, parents=False)
    body += sim.initial_conditions(sim.pump_start(deck, start)) + f".ic v(vneg)={start:.4g}\n"
    body += ".save v(vneg)\n" + sim.control(f"tran 0.1n {stop:g}", "rusage trantime", "write load_line.raw")
    sim.simulate(setting, "load_line", body, parents=False)
    print(f"{corner}: cpu_s_per_us = {sim.cost(setting, 'load_line', stop):.4g}")

    waves = sim.read(setting, "load_line")
    rows = [(load, *settled(waves["time"], waves["vneg"], end)) for load, end in zip(currents, ends)]
    np.savetxt(folder / "points.csv", rows, delimiter=",", header=COLUMNS, comments="", fmt="%.9g")
    (folder / "load_line.raw").unlink()
    return rows


def points(path):
    """(load A, vneg V, drift V) rows of a run's points.csv."""
    try:
        with open(path) as stream:
            if stream.readline().strip() != COLUMNS:
                raise LoadLineError(f"{path} does not start with {COLUMNS}")
            rows = np.loadtxt(stream, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        raise LoadLineError(f"can't read {path}: {error}") from None
    if rows.shape[1] != 3 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise LoadLineError(f"{path} holds no two finite rows of three")
    return rows


def report(corner, rows):
    voc, resistance = measure.line_fit(rows[:, :2])
    residual = rows[:, 1] - (-voc + resistance * rows[:, 0])
    for load, level, drift in rows:
        flag = "" if abs(drift) <= DRIFT else "  not settled"
        print(f"{corner}: {load * 1e6:7.1f} uA  vneg = {level:8.4f} V  drift = {drift * 1e3:+6.2f} mV{flag}")
    print(f"{corner}: open circuit = {voc:.4g} V, output resistance = {resistance / 1e3:.4g} kohm, "
          f"largest residual = {np.max(np.abs(residual)) * 1e3:.3g} mV")
    return voc, resistance


def plot(runs, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    status = 0
    for corner in CORNERS:
        try:
            rows = points(runs / corner / "points.csv")
            voc, resistance = report(corner, rows)
        except (LoadLineError, measure.MeasureError) as error:
            print(f"loadline: {corner}: error: {error}", file=sys.stderr)
            status = 1
            continue
        label = f"{corner}, fit {voc:.2f} V behind {resistance / 1e3:.2f} kohm"
        line = axes.plot(rows[:, 0] * 1e6, rows[:, 1], "o", label=label)[0]
        moving = np.abs(rows[:, 2]) > DRIFT
        axes.plot(rows[moving, 0] * 1e6, rows[moving, 1], "o", color="white", markersize=3)
        span = np.array([0, rows[:, 0].max()])
        axes.plot(span * 1e6, -voc + resistance * span, "--", color=line.get_color(), linewidth=1)
    axes.axhline(TARGET, color="black", linewidth=0.8, linestyle=":", label=f"{TARGET:.1f} V")
    axes.text(0.98, 0.03, f"hollow: last two {READ * 1e6:g} us averages over {DRIFT * 1e3:g} mV apart", transform=axes.transAxes,
              ha="right", fontsize=7)
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("vneg (V)")
    axes.set_title(f"pump and clock driver alone on 20 pF, schematic; runs in {runs}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in ("run", "plot"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    if argv[0] == "plot":
        return plot(Path(argv[1]), argv[2])
    try:
        report(argv[1], np.array(run(argv[1], Path(argv[2]))))
    except (LoadLineError, sim.BenchError, measure.MeasureError, rawfile.RawError, netlist.NetlistError) as error:
        print(f"loadline: {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
