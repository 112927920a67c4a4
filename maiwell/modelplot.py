"""The real-number model at the sign-off's corners: start-up and a load step, with the parameters of each
corner's model bench run.

Usage: python3 -m maiwell.modelplot startup|load_step RUNS OUT.png

RUNS/CORNER/spec/model/CORNER/model_parameters.json is written by `signoff sim signoff/maiwell.toml model
--corner CORNER --out RUNS/CORNER`. The model is compiled again under build/model/CORNER.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import measure, model, sim

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLE = 300e-6
HELD = 100e-6
# a load step has recovered once vneg stays within this of its settled value
RECOVERED = 1e-3


def parameters(runs, corner):
    path = runs / corner / "spec/model" / corner / "model_parameters.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise sim.BenchError(f"no parameters of {corner}: {error}") from None


def recovery(time, vneg, edge, stop):
    settled = measure.average(time, vneg, stop - 10e-6, stop)
    inside = (time >= edge) & (time <= stop)
    away = np.nonzero(np.abs(vneg[inside] - settled) > RECOVERED)[0]
    deviation = float(np.max(np.abs(vneg[inside] - settled)))
    return (float(time[inside][away[-1]] - edge) if away.size else 0.0), deviation, settled


def startup(corner, folder, values):
    time, vneg = model.run_model(folder, "startup", model.RUN)
    figures = model.startup_figures(time, vneg)
    print(f"{corner}: startup = {figures[0] * 1e6:.4g} us, vout_min = {figures[1]:.5g} V, vout_model = {figures[2]:.5g} V")
    return time, vneg


def load_step(corner, folder, values):
    stop = SETTLE + 2 * HELD
    time, vneg = model.run_model(folder, "load_step", stop, load_on=SETTLE, load_width=HELD)
    for name, edge, end in (("on", SETTLE, SETTLE + HELD), ("off", SETTLE + HELD, stop)):
        taken, deviation, settled = recovery(time, vneg, edge, end)
        print(f"{corner}: load {name}: deviation = {deviation * 1e3:.4g} mV, recovered to 1 mV in {taken * 1e6:.4g} us, settled at {settled:.5g} V")
    return time, vneg


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = {"startup": startup, "load_step": load_step}
    if len(argv) != 3 or argv[0] not in runs:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    status = 0
    for corner in CORNERS:
        try:
            values = parameters(Path(argv[1]), corner)
            folder = sim.ROOT / "build/model" / corner
            model.compile_model(folder, values)
            time, vneg = runs[argv[0]](corner, folder, values)
        except (sim.BenchError, measure.MeasureError) as error:
            print(f"modelplot: {corner}: error: {error}", file=sys.stderr)
            status = 1
            continue
        axes.plot(time * 1e6, vneg, label=corner)
    if argv[0] == "load_step":
        axes.set_xlim(SETTLE * 1e6 - 10, (SETTLE + 2 * HELD) * 1e6)
        axes.set_ylim(-6.1, -5.9)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vneg, model (V)")
    axes.set_title("start-up from ground, 2 nF, 100 uA" if argv[0] == "startup" else "load 0 to 100 uA at 300 us, back at 400 us")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
