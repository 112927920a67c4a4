"""Loop gain and phase at the sign-off's corners, 0 and 100 uA with 2 nF, from the stability bench's raw files.

Usage: python3 -m maiwell.loopplot RUNS OUT.png

RUNS/CORNER/spec/stability/CORNER/ is left by `signoff sim signoff/maiwell.toml stability --corner CORNER --out
RUNS/CORNER`. The figures printed here are checked against those the bench printed in the same folder.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile, sim, stability

CORNERS = ("tt", "ss_cold", "ff_hot")
# the bench's cases in the order it prints them; the tester's tap case is not drawn
CASES = (("loop0u", "0 uA"), ("loop100u", "100 uA"))


def gain(folder, tag):
    """(frequency, loop gain) of one case, as the stability bench takes it from its two probe runs."""
    first, second = rawfile.read(folder / f"{tag}_v.raw"), rawfile.read(folder / f"{tag}_i.raw")
    frequency, other = first.get("frequency"), second.get("frequency")
    if frequency is None or other is None or frequency.shape != other.shape or np.any(frequency != other):
        raise sim.BenchError(f"{folder}: {tag}'s two probe runs differ in frequency")
    try:
        return stability.loop(first, second)
    except sim.BenchError as error:
        raise sim.BenchError(f"{folder}: {tag} lacks the probe's vectors: {error}") from None


def printed(folder):
    """The bench's figures of each case, in its order, from its log."""
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise sim.BenchError(f"no stability bench log: {error}") from None
    found = {key: re.findall(rf"(?m)^{key} = (\S+)\s*$", text) for key in ("pm", "ugf", "dc_loop_gain_db")}
    if len({len(values) for values in found.values()}) != 1:
        raise sim.BenchError(f"{folder / 'command.log'} holds a case without all three figures")
    return [dict(zip(found, values)) for values in zip(*found.values())]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    status = 0
    for color, corner in zip(("C0", "C1", "C2"), CORNERS):
        folder = Path(argv[0]) / corner / "spec/stability" / corner
        try:
            bench = printed(folder)
            for index, (tag, case) in enumerate(CASES):
                frequency, loop = gain(folder, tag)
                own = stability.figures(frequency, loop)
                if index >= len(bench) or own != bench[index]:
                    raise sim.BenchError(f"{case}: {own} differs from the bench's {bench[index] if index < len(bench) else 'nothing'}")
                print(f"{corner} {case}: dc_loop_gain_db = {own['dc_loop_gain_db']}, ugf = {own['ugf']} Hz, pm = {own['pm']} deg")
                degrees = np.degrees(np.unwrap(np.angle(loop)))
                crossing, margin = float(own["ugf"]), float(own["pm"])
                style = "-" if index == 0 else "--"
                magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), style, color=color, label=f"{corner}, {case}")
                phase.semilogx(frequency, degrees, style, color=color)
                magnitude.plot(crossing, 0, "o", color=color, markersize=4)
                phase.plot(crossing, margin - 180, "o", color=color, markersize=4)
        except (sim.BenchError, measure.MeasureError, rawfile.RawError) as error:
            print(f"loopplot: {corner}: error: {error}", file=sys.stderr)
            status = 1
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    phase.set_yticks(np.arange(-720, 1, 180))
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("stability bench, 2 nF, pump as its fitted equivalent; dots: unity gain", fontsize=9)
    phase.text(0.01, 0.03, f"extracted core, pump fitted on its schematic; runs {argv[0]}", transform=phase.transAxes, fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
