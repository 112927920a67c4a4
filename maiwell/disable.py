"""The disabled deck's transient: vneg and en against time, and how long vneg takes to stay within 20 mV of
ground in each of the deck's load cases.

Usage: python3 -m maiwell.disable RUN OUT.png

RUN is the run folder that `signoff sim signoff/maiwell.toml disabled --corner CORNER --samples 0 --out RUNS`
leaves as RUNS/spec/disabled/CORNER, holding the sign-off's deck (run.sp, on the extracted core) and its log.
The bench's post deletes the raw file, so ngspice runs the same deck again there as curve.sp, saving only vneg
and en. The deck's own measures of the second run must match the sign-off's log, or no plot is drawn.
"""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import rawfile, sim

BAND = 20e-3
LOAD_LINE = re.compile(r"(?im)^iload\s+0\s+vneg\s+pwl\s*\(([^)]*)\)\s*$")
SAVE_LINE = re.compile(r"(?im)^\.save\s.*$")
WRITE_LINE = re.compile(r"(?im)^write\s+disabled\.raw\s*$")
MEASURE = re.compile(r"(?m)^(vout_dis|vout_min)\s*=\s*([-+.\deE]+)")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# the sign-off prints its measures with ten digits and the second run repeats the deck exactly
AGREEMENT = 1e-6


class DisableError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DisableError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def load_cases(pwl, stop):
    """(start s, end s, load A) of each stretch where the pwl load holds still, the last one held to stop."""
    values = [number(word) for word in pwl.replace(",", " ").split()]
    if len(values) < 2 or len(values) % 2:
        raise DisableError(f"the load's pwl has {len(values)} numbers, not pairs")
    times, loads = values[0::2], values[1::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DisableError("the load's pwl times do not rise")
    times, loads = times + [stop], loads + [loads[-1]]
    return [(start, end, load) for start, end, load, following in zip(times, times[1:], loads, loads[1:])
            if load == following and end > start]


def falling(time, values, level):
    """The first time values fall through level, interpolated."""
    index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if not index.size:
        raise DisableError(f"the signal never falls through {level:g}")
    i = index[0]
    return float(time[i] + (values[i] - level) / (values[i] - values[i + 1]) * (time[i + 1] - time[i]))


def settle_time(time, vneg, start, stop, band=BAND):
    """Time from start until vneg stays within band of ground up to stop: 0 if it never leaves the band."""
    time, vneg = np.asarray(time, dtype=float), np.asarray(vneg, dtype=float)
    if time.shape != vneg.shape or time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise DisableError(f"the window {start:g} to {stop:g} s does not fit the run")
    inside = (time >= start) & (time <= stop)
    away = np.nonzero(inside & (np.abs(vneg) > band))[0]
    if not away.size:
        return 0.0
    last = away[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise DisableError(f"vneg is still {vneg[last] * 1e3:.1f} mV at {time[last] * 1e6:.3g} us, outside {band * 1e3:g} mV")
    edge = band * np.sign(vneg[last])
    share = (vneg[last] - edge) / (vneg[last] - vneg[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def measures(text):
    found = [(name, float(value)) for name, value in MEASURE.findall(text)]
    if not found:
        raise DisableError("the log holds no vout_dis or vout_min")
    return found


def rerun(folder):
    try:
        deck, log = (folder / "run.sp").read_text(), (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise DisableError(f"no sign-off run in {folder}: {error}") from None
    deck, saves = SAVE_LINE.subn(".save v(vneg) v(en)", deck)
    deck, writes = WRITE_LINE.subn("rusage trantime\nwrite curve.raw", deck)
    if saves != 1 or writes != 1:
        raise DisableError(f"{folder}/run.sp has no single .save line and write disabled.raw")
    (folder / "curve.sp").write_text(deck)
    sim.batch(folder, "curve")
    expected, found = measures(log), measures((folder / "curve.log").read_text(errors="replace"))
    if len(found) != len(expected) or any(a[0] != b[0] or abs(a[1] - b[1]) > AGREEMENT for a, b in zip(found, expected)):
        raise DisableError(f"the second run's measures {found} differ from the sign-off's {expected}")
    return deck, rawfile.read(folder / "curve.raw")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        deck, waves = rerun(folder)
        time, vneg, en = waves["time"], waves["vneg"], waves["en"]
        load = LOAD_LINE.search(deck)
        if not load:
            raise DisableError("the deck has no iload 0 vneg pwl(...) line")
        cases = load_cases(load[1], float(time[-1]))
        disabled = falling(time, en, 0.5 * float(en[0]))
        print(f"second run: cpu_s_per_us = {sim.cost(SimpleNamespace(folder=folder), 'curve', float(time[-1])):.4g}")
        print(f"en falls through half its level at {disabled * 1e6:.4g} us, vneg then {np.interp(disabled, time, vneg):.4g} V")
        rows = []
        for start, end, current in cases:
            begin = max(start, disabled)
            taken = settle_time(time, vneg, begin, end)
            inside = (time >= begin) & (time <= end)
            peak = float(vneg[inside][np.argmax(np.abs(vneg[inside]))])
            rows.append((start, end, current, taken, peak))
            since = "en falling"
            if begin != disabled:
                since = f"the load step, {(begin + taken - disabled) * 1e6:.4g} us after en falling"
            print(f"{current * 1e6:+4.0f} uA from {start * 1e6:.3g} to {end * 1e6:.3g} us: within {BAND * 1e3:g} mV "
                  f"of ground {taken * 1e6:.4g} us after {since}; furthest {peak:.4g} V, "
                  f"{vneg[inside][-1] * 1e3:.3g} mV at {end * 1e6:.3g} us")
    except (DisableError, sim.BenchError, rawfile.RawError, KeyError) as error:
        print(f"disable: error: {error}", file=sys.stderr)
        return 1
    (folder / "curve.raw").unlink()
    draw(time, vneg, en, rows, disabled, folder, argv[1])
    return 0


def draw(time, vneg, en, rows, disabled, folder, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (full, near, enable) = pyplot.subplots(3, 1, figsize=(6, 6), dpi=100, gridspec_kw={"height_ratios": [2, 2, 1]})
    microseconds = time * 1e6
    full.plot(microseconds, vneg, linewidth=1)
    full.set_ylabel("vneg (V)")
    enable.plot(microseconds, en, linewidth=1, color="black")
    enable.set_ylabel("en (V)")
    enable.set_xlabel("time (us)")
    enable.set_xlim(full.get_xlim())

    # the forced loads, near ground
    near.plot(microseconds, vneg * 1e3, linewidth=1)
    near.axhspan(-BAND * 1e3, BAND * 1e3, color="green", alpha=0.1)
    near.set_xlim(rows[0][1] * 1e6 - 0.6, microseconds[-1])
    near.set_ylim(-3 * BAND * 1e3, 3 * BAND * 1e3)
    near.set_ylabel("vneg (mV)")
    near.set_xlabel("time (us)")
    for index, (start, end, current, taken, _) in enumerate(rows):
        begin = max(start, disabled)
        for axes in (full, near):
            axes.axvline(start * 1e6, color="grey", linewidth=0.6, linestyle=":")
        if taken:
            near.axvline((begin + taken) * 1e6, color="red", linewidth=0.8, linestyle="--")
        label = f"{current * 1e6:+.0f} uA"
        if taken:
            label += f", in {BAND * 1e3:g} mV {(begin + taken - disabled) * 1e6:.3g} us after en fell"
        near.text(max(start * 1e6, near.get_xlim()[0]) + 0.02, (2.4 if index else -2.7) * BAND * 1e3, label, fontsize=7)

    for axes in (full, near, enable):
        axes.grid(True, alpha=0.3)
    full.set_title(f"benches/disabled.sp at {folder.name}, extracted core; sign-off run {folder}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")

if __name__ == "__main__":
    sys.exit(main())
