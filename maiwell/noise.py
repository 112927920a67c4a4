"""Output noise of vneg, an estimate: .noise of the closed loop at its operating point, 2 nF, with the pump as its
fitted Thevenin equivalent.

Usage: python3 -m maiwell.noise STABILITY_FOLDER NOISE_FOLDER OUT.png

STABILITY_FOLDER is a stability bench run folder at tt (RUNS/tt/spec/stability/tt); its loop decks, header and
fitted equivalent are taken as they are, with the probe at zero and the reference source as the noise input.
ngspice has no periodic noise analysis and its devices are silent in transient, so the pump's own noise and the
clock's ripple are not in the estimate.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile, sim

CASES = (("loop0u", 0.0), ("loop100u", 100e-6))
START, STOP = 10.0, 10e6
SPOTS = (1e3, 100e3)
SUMMARY = 1e3
SHOWN = 6


def fitted(folder):
    """(vth V, rout ohm) as the stability bench printed them."""
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise sim.BenchError(f"no stability bench log: {error}") from None
    found = {key: re.findall(rf"(?m)^{key} = ([-+.\deE]+)\s*$", text) for key in ("vth_fit", "rout_fit")}
    if any(len(values) != 1 for values in found.values()):
        raise sim.BenchError(f"{folder / 'command.log'} holds no single vth_fit and rout_fit")
    return float(found["vth_fit"][0]), float(found["rout_fit"][0]) * 1e3


def noise_deck(text, folder, name, vth, rout):
    """The stability bench's loop deck turned into a noise run of v(vneg) referred to vref."""
    deck_vth = re.findall(r"(?im)^vthevenin\s+open\s+vss\s+(\S+)\s*$", text)
    deck_rout = re.findall(r"(?im)^rthevenin\s+open\s+vneg\s+(\S+)\s*$", text)
    if len(deck_vth) != 1 or len(deck_rout) != 1:
        raise sim.BenchError(f"{name}: the deck holds no single pump equivalent")
    if abs(-float(deck_vth[0]) - vth) > 1e-4 * vth or abs(float(deck_rout[0]) - rout) > 1e-4 * rout:
        raise sim.BenchError(f"{name}: the deck's equivalent differs from the fit the bench printed")
    control = sim.control("op", f"write {name}_op.raw", f"noise v(vneg) vref dec 40 {START:g} {STOP:g} 1",
                          f"write {name}_total.raw", "setplot noise1", f"write {name}_spectrum.raw")
    edits = (
        # the equivalent's resistor stands for switched capacitors, not a physical resistor, so it is noiseless
        (r"(?im)^(rthevenin\s+open\s+vneg\s+\S+)\s*$", r"\1 noisy=0"),
        (r"(?im)^(vref\s+vref_source\s+0)\s+([^\s{}]+)\s*$", r"\1 dc \2 ac 1"),
        (r"(?im)^\.param\s+probe_voltage=\S+\s+probe_current=\S+\s*$", ".param probe_voltage=0 probe_current=0"),
        # ngspice has no noise analysis under KLU, which the header selects
        (r"(?ims)^\.control\b.*?^\.endc\s*$", ".option sparse\n" + control.strip()),
    )
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise sim.BenchError(f"{name}: the deck does not match the stability bench's ({pattern})")
    text, count = re.subn(r'(?im)^\.include\s+"([^"]+)"\s*$', lambda found: f'.include "{(folder / found[1]).resolve()}"', text)
    if count != 2:
        raise sim.BenchError(f"{name}: the deck does not include the run's header and cells")
    return re.sub(r"\A[^\n]*", f"maiwell noise {name}", text, count=1)


def spectrum(path):
    """(frequency, output density V per root hertz, {contributor: density}) of a noise sweep's raw file."""
    waves = rawfile.read(path)
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise sim.BenchError(f"{path} holds no output noise spectrum")
    parts = {name.removeprefix("onoise").lstrip("._"): np.real(value) for name, value in waves.items()
             if name.startswith("onoise") and name != "onoise_spectrum"}
    return np.real(waves["frequency"]), np.real(waves["onoise_spectrum"]), parts


def devices(parts):
    """The contributors that are whole devices, dropping each device's single generators (name.id, name_thermal)."""
    return {name: value for name, value in parts.items()
            if not (found := re.fullmatch(r"(.+)[._][a-z0-9]+", name)) or found[1] not in parts}


def labels(cells):
    """{core instance: model and nets} from the cells' core, so that a layout's fingers group together."""
    found = re.search(r"(?ims)^\.subckt\s+core\s.*?^\.ends", cells)
    table = {}
    for line in (found[0] if found else "").split("\n"):
        words = line.split()
        model = next((index for index, word in enumerate(words) if "sky130_fd_pr__" in word), None)
        if words and words[0][0] in "xXmMrR" and model:
            table[words[0].lower()] = words[model].removeprefix("sky130_fd_pr__") + " " + " ".join(words[1:model])
    return table


def contributors(parts, at, frequency, total, cells):
    """[(label, device count, share of the output noise power)] at one frequency, largest first."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(np.log(frequency[index] / at)) > 1e-6:
        raise sim.BenchError(f"the sweep has no point at {at:g} Hz")
    names = labels(cells)
    groups = {}
    for name, value in devices(parts).items():
        path = name.split(".", 1)[-1] if re.match(r"[a-z]\.", name) else name
        found = re.match(r"xdut\.xcore\.(x[^.]+)", path)
        label = names.get(found[1], path) if found else ".".join(path.split(".")[:3])
        count, power = groups.get(label, (0, 0.0))
        groups[label] = (count + 1, power + value[index] ** 2)
    power = sum(share for _, share in groups.values())
    if abs(power / total[index] ** 2 - 1) > 0.01:
        raise sim.BenchError(f"the contributors add up to {np.sqrt(power / total[index] ** 2):.3f} of the total")
    return sorted(((label, count, share / power) for label, (count, share) in groups.items()), key=lambda row: -row[2])


def estimate(folder, out):
    vth, rout = fitted(folder)
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise sim.BenchError(f"no cells of the run: {error}") from None

    # ngspice settings of the run
    settings = folder.parents[2] / "spice" if len(folder.parents) > 2 else folder
    if not (settings / ".spiceinit").is_file():
        raise sim.BenchError(f"{settings} holds no .spiceinit of the run")
    os.environ["SPICE_USERINIT_DIR"] = str(settings)
    out.mkdir(parents=True, exist_ok=True)
    curves = []
    for tag, load in CASES:
        try:
            text = (folder / f"{tag}.sp").read_text()
        except OSError as error:
            raise sim.BenchError(f"no loop deck: {error}") from None
        name = tag.replace("loop", "noise")
        (out / f"{name}.sp").write_text(noise_deck(text, folder, name, vth, rout))
        sim.batch(out, name)
        frequency, density, parts = spectrum(out / f"{name}_spectrum.raw")
        point = rawfile.read(out / f"{name}_op.raw")
        spots = measure.density_at(frequency, density, SPOTS)
        rms = measure.integrated(frequency, density, START, STOP)
        reported = rawfile.read(out / f"{name}_total.raw").get("onoise_total")
        case = f"tt {load * 1e6:.0f} uA"
        print(f"{case}: vneg_op = {np.real(point['vneg'][0]):.5g} V")
        for at, value in zip(SPOTS, spots):
            print(f"{case}: output noise at {at / 1e3:g} kHz = {value * 1e9:.4g} nV/sqrt(Hz)")
        print(f"{case}: output noise {START:g} Hz to {STOP / 1e6:g} MHz = {rms * 1e6:.4g} uV rms"
              + (f" (ngspice's onoise_total {reported[0] * 1e6:.4g})" if reported is not None else ""))
        for label, count, share in contributors(parts, SUMMARY, frequency, density, cells)[:SHOWN]:
            print(f"{case}: at {SUMMARY / 1e3:g} kHz {share * 100:5.1f} % {label}" + (f" ({count} devices)" if count > 1 else ""))
        curves.append((case, frequency, density))
    return curves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(argv[0]).resolve()
    try:
        curves = estimate(folder, Path(argv[1]))
    except (sim.BenchError, measure.MeasureError, rawfile.RawError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for case, frequency, density in curves:
        axes.loglog(frequency, density * 1e9, label=case)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vneg noise (nV/sqrt(Hz))")
    axes.set_title(".noise estimate at the operating point, 2 nF, pump as its fitted equivalent", fontsize=9)
    run = folder.parents[2]
    run = run.relative_to(sim.ROOT) if run.is_relative_to(sim.ROOT) else run
    axes.text(0.01, 0.02, f"extracted core, pump fitted on its schematic; stability bench run {run}", transform=axes.transAxes, fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
