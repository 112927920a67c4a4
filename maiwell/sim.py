"""Simulation helpers shared by the command benches: decks, ngspice runs, the pump fit and start states.

The benches run under the sign-off with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_PROCESS and
SIGNOFF_VDD set. `python3 -m maiwell.sim start DECK VNEG` prints initial conditions for a plain deck.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, rawfile, ratings

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches/include/fixture.spice"
PARENTS = ["spice/pump.spice", "spice/core.spice", "spice/maiwell.spice"]
PERIOD = 10e-9
# a transient that starts from a fit's end state or from estimated pump levels settles within this; the ratings
# are judged after it, since the first nanoseconds show the start state's errors and not the circuit
SETTLE = 0.2e-6
# share of a ladder segment between h and the node that the disable switch shorts to l
LADDER_TAP = 0.01
# a high-side well starts further under h than its gate, so that it starts below the gate
WELL_MARGIN = 1.2
FIT_WINDOW = 1e-6
FIT_READ = 0.3e-6
# nodes that a fit's end state sets, since an operating point can't place them
CLOCKED = ("xdut.xpump.", "xdut.xclkdrv.", "xdut.pa", "xdut.pb", "xdut.qa", "xdut.qb")
PUMP_ALONE = """
.subckt pump_alone vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg
xclkdrv vdd vss ck1 ck2 en pa pb qa qb clkdrv
xpump vdd vss en pa pb qa qb vneg pump
.ends
"""
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix")


class BenchError(Exception):
    pass


class Setting:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except (KeyError, ValueError) as error:
            raise BenchError(f"the sign-off's settings are missing or garbled: {error}") from None


def pump_estimate(process, vdd):
    """Open-circuit magnitude and output resistance expected of the pump, to place loads and starts.

    Scaled from the pump's block deck at each process. A wrong estimate costs settling time, never a figure.
    """
    coupling, resistance = {"tt": (0.80, 8.1e3), "ss": (0.75, 8e3), "ff": (0.86, 8e3)}.get(process, (0.80, 8.1e3))
    return 6 * vdd * coupling, resistance


def sources(load=0.0, cload="2n", enable="{vdd}", test_open="0", test_tap="0", vref="1.0", cell="maiwell"):
    """The shared fixture, its stimulus and the top instance of the given cell."""
    text, count = re.subn(r"(?im)^(xdut\s.*\s)maiwell\s*$", rf"\g<1>{cell}", FIXTURE.read_text())
    if count != 1:
        raise BenchError(f"{FIXTURE} has no single xdut line")
    return f"""
.param csensor={cload}
{text}
vref vref_source 0 {vref}
ven en_source 0 {enable}
vtest_open test_open_source 0 {test_open}
vtest_tap test_tap_source 0 {test_tap}
iload 0 vneg {load}
"""


def parent_files(setting):
    """The parent netlists that the sign-off's cells don't already define (a drawn core comes extracted)."""
    try:
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", setting.cells.read_text()))
    except OSError as error:
        raise BenchError(f"can't read the cells: {error}") from None
    return [ROOT / path for path in PARENTS if Path(path).stem not in {name.lower() for name in defined}]


def write_deck(setting, name, body, parents=True):
    includes = [setting.header, setting.cells] + (parent_files(setting) if parents else [])
    text = f"maiwell {name}\n" + "".join(f'.include "{path}"\n' for path in includes) + body + "\n.end\n"
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    return path


def batch(folder, name, errors=(ERRORS,)):
    """Runs folder/NAME.sp in ngspice's batch mode, its output in NAME.log; fails on an exit or a line of errors."""
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, check=False)
    text = log.read_text(errors="replace")
    found = next((match for match in (pattern.search(text) for pattern in errors) if match), None)
    if done.returncode or found:
        raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}): {found[0] if found else ''}; see {log}")


def simulate(setting, name, body, parents=True):
    deck = write_deck(setting, name, body, parents)
    batch(setting.folder, name)
    return deck


def cost(setting, name, simulated):
    """CPU seconds of ngspice's transient per simulated microsecond, from the run's log ('rusage trantime')."""
    try:
        text = (setting.folder / f"{name}.log").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read the run's log: {error}") from None
    found = re.findall(r"(?m)^Transient analysis time\s*=\s*([-+.\deE]+)\s*$", text)
    if not found:
        raise BenchError(f"{name}.log holds no transient analysis time")
    return float(found[-1]) / (simulated * 1e6)


def read(setting, name):
    path = setting.folder / f"{name}.raw"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    return rawfile.read(path)


def control(*lines):
    return "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n"


def pump_nodes(deck, prefixes):
    """Every node under the given instance prefixes that a kit device touches."""
    return sorted({node for device in netlist.flatten(deck) for node in device.nodes if node.startswith(prefixes)})


def pump_fit(setting, tag="fit"):
    """Pump and clock driver alone on 20 pF at two loads of 1 us each.

    Returns (open-circuit magnitude V, output resistance ohm, end state). The end state holds every pump and
    clock driver node at the last point, a whole number of pump periods from the start, so that a later
    transient can start from it.
    """
    voc, resistance = pump_estimate(setting.process, setting.vdd)
    first = (voc - 6.3) / resistance
    second = 0.85 * first
    start = -voc + first * resistance
    stop = 2 * FIT_WINDOW
    body = sources(cload="20p", cell="pump_alone") + PUMP_ALONE + f"""iload_fit 0 vneg pwl(0 {first:.4g} {FIT_WINDOW:g} {first:.4g} {FIT_WINDOW + 10e-9:g} {second:.4g})
"""
    deck = write_deck(setting, tag, body)
    state = pump_start(deck, start, "xdut.xpump.")
    body += initial_conditions(state) + f".ic v(vneg)={start:.4g}\n"
    nodes = pump_nodes(deck, CLOCKED)
    body += ".save v(vneg) " + " ".join(f"v({node})" for node in nodes) + "\n"
    body += control(f"tran 0.1n {stop:g}", "rusage trantime", f"write {tag}.raw")
    simulate(setting, tag, body)
    print(f"fit_cpu_s_per_us = {cost(setting, tag, stop):.4g}")
    waves = read(setting, tag)
    time = waves["time"]
    levels = [measure.average(time, waves["vneg"], end - FIT_READ, end) for end in (FIT_WINDOW, stop)]
    for level in levels:
        if not -6.5 <= level <= -0.5:
            print(f"note: pump fit point at {level:.3f} V lies outside -6.5 to -0.5 V")
    if abs(time[-1] - stop) > 1e-12 or abs(stop / PERIOD - round(stop / PERIOD)) > 1e-6:
        raise BenchError("the fit does not end on a whole pump period")
    end = {node.removeprefix("xdut."): float(waves[node][-1]) for node in nodes if node in waves}
    end["vneg"] = float(waves["vneg"][-1])
    (setting.folder / f"{tag}.raw").unlink()
    voc_fit, resistance_fit = measure.thevenin((first, levels[0]), (second, levels[1]))
    return voc_fit, resistance_fit, end


def equivalent(voc, resistance, supply=None):
    """The pump's Thevenin equivalent and an idle clock driver; given the supply it was fitted at, the source
    follows vdd in proportion."""
    source = f"vthevenin open vss {-voc:.6g}" if supply is None else \
        f"bthevenin open vss v = {-voc:.6g} * v(vdd, vss) / {supply:.6g}"
    return f"""
.subckt pump_equivalent vdd vss en pa pb qa qb vneg
{source}
rthevenin open vneg {resistance:.6g}
.ends
.subckt clkdrv_idle vdd vss ck1 ck2 en pa pb qa qb
rpa pa vss 1meg
rpb pb vss 1meg
rqa qa vss 1meg
rqb qb vss 1meg
.ends
"""


def with_equivalent(deck_text):
    """The top cell with its pump replaced by the fitted equivalent and the clock driver by loads, keeping every
    other instance name. The driver's latches have no single operating point, and the equivalent ignores the
    phases."""
    text, pumps = re.subn(r"(?im)^(xpump\s.*\s)pump\s*$", r"\1pump_equivalent", deck_text)
    text, drivers = re.subn(r"(?im)^(xclkdrv\s.*\s)clkdrv\s*$", r"\1clkdrv_idle", text)
    if pumps != 1 or drivers != 1:
        raise BenchError("spice/maiwell.spice has no single xpump and xclkdrv line to replace")
    return text


def equivalent_top():
    """spice/maiwell.spice as the cell maiwell_equivalent, its pump and clock driver replaced (with_equivalent)."""
    return with_equivalent((ROOT / "spice/maiwell.spice").read_text()).replace(".subckt maiwell ", ".subckt maiwell_equivalent ")


def operating_point(setting, voc, resistance, load, tag, **options):
    """Node voltages of the whole circuit with the pump as its equivalent."""
    body = equivalent(voc, resistance) + equivalent_top() + sources(load, cell="maiwell_equivalent", **options)
    body += control("op", f"write {tag}.raw")
    simulate(setting, tag, body)
    point = read(setting, tag)
    return {name: float(np.real(value[0])) for name, value in point.items()
            if not name.startswith("i(") and "#" not in name and not name.startswith(CLOCKED)}


def scaled(state, vneg, prefix="xdut."):
    """A fit's end state moved to another output voltage: pump nodes in proportion, the clock driver as it was."""
    share = vneg / state["vneg"]
    return {prefix + node: value * share if node.startswith("xpump.") else value
            for node, value in state.items() if node != "vneg"}


def pump_start(deck, vneg, prefix="xdut.xpump.", offset=0.5):
    """Initial voltages of the pump's floating nodes, stage k spanning (k-1)/6 to k/6 of vneg.

    The pumping nodes, boosted gates, wells and middle plates have no DC path, so the operating point needs
    them held. A node is placed by the stage it belongs to: l nodes and reset rails at the stage's low end,
    the middle plates of the l-node reservoirs halfway to vss, pumping nodes and gates at its high end, wells
    an offset under the terminal they follow (high-side wells a little further, under their gates), the
    ladder tap a hundredth of the way down, the pumping capacitors' middle plates about halfway to their
    clock, and any other node of a stage or reset block halfway along it.
    """
    step = vneg / 6
    start = {}
    for node in pump_nodes(deck, (prefix,)):
        name = node.removeprefix(prefix)
        if match := re.fullmatch(r"l(\d)", name):
            start[node] = int(match[1]) * step
        elif match := re.fullmatch(r"ml(\d)", name):
            start[node] = int(match[1]) * step / 2
        elif match := re.fullmatch(r"rail(\d)", name):
            start[node] = int(match[1]) * step
        elif match := re.fullmatch(r"(g?)[ab](\d)", name):
            start[node] = (int(match[2]) - 1) * step - offset * bool(match[1])
        elif match := re.fullmatch(r"x(?:stage|reset)(\d)\.(\w+)", name):
            high, low = (int(match[1]) - 1) * step, int(match[1]) * step
            local = match[2]
            if local.startswith("wl") or local == "well":
                start[node] = low - offset
            elif local.startswith("wh"):
                start[node] = high - WELL_MARGIN * offset
            elif local in ("rail", "clamp"):
                start[node] = low
            elif local == "middle":
                start[node] = high + LADDER_TAP * (low - high)
            elif local in ("ma", "mb"):
                start[node] = high / 2 + offset
            elif local in ("mga", "mgb"):
                start[node] = high / 2
            else:
                start[node] = (high + low) / 2
    return start


def initial_conditions(point):
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in sorted(point.items())
                   if name not in ("vdd", "vss", "ck1", "ck2") and not name.endswith("_source"))


def supply_current(waves):
    for name in ("i(vvdd)", "i(vvdd#branch)"):
        if name in waves:
            return waves[name]
    raise BenchError("the supply current was not saved")


def saved(deck):
    """A .save card of the nodes that the figures need: every kit device terminal, vneg and the supply current."""
    return netlist.save_card(deck) + "\n"


def run(name, bench):
    """Runs a command bench, turning its failures into a message and exit status 1."""
    try:
        bench(Setting())
    except (BenchError, measure.MeasureError, rawfile.RawError, netlist.NetlistError, ratings.RatingsError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "start":
        print("usage: python3 -m maiwell.sim start DECK VNEG", file=sys.stderr)
        return 2
    try:
        vneg = float(argv[2])
        print(initial_conditions(pump_start(argv[1], vneg, offset=0.5 if vneg else 0.0)), end="")
    except (netlist.NetlistError, ValueError) as error:
        print(f"start: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
