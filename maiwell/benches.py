"""Command benches of the whole circuit: regulation, stability and the open-loop pump.

Run by the sign-off as `python3 -m maiwell.benches NAME`, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_PROCESS and SIGNOFF_VDD set. Each prints its figures as 'name = value' and exits non-zero when a
simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, rawfile, ratings

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["spice/pump.spice", "spice/core.spice", "spice/maiwell.spice"]
FIT_WINDOW = 1.5e-6
RUN = 2e-6
READ = 0.5e-6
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
        except (KeyError, ValueError) as error:
            raise BenchError(f"the sign-off's settings are missing or garbled: {error}") from None


def pump_estimate(process, vdd):
    """Open-circuit magnitude and output resistance expected of the pump, to choose loads and a start.

    The tt figures come from the pump's block deck; ss and ff are scaled from them. A fit only needs
    them to land its loads in range.
    """
    resistance = {"tt": 4.7e3, "ss": 8e3, "ff": 6.2e3}.get(process, 4.7e3)
    return 6 * vdd * 0.77, resistance


def sources(vdd, load=0.0, cload="2n", enable="{vdd}", test_open="0", test_tap="0", vref="1.0"):
    return f"""
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vck1 ck1_source 0 pulse(0 {{vdd}} 0 100p 100p 2.4n 5n)
rck1 ck1_source ck1 200
vck2 ck2_source 0 pulse({{vdd}} 0 0 100p 100p 2.4n 5n)
rck2 ck2_source ck2 200
vref vref_source 0 {vref}
rref vref_source vref 100
ven en_source 0 {enable}
ren en_source en 1k
vtest_open test_open_source 0 {test_open}
rtest_open test_open_source test_open 1k
vtest_tap test_tap_source 0 {test_tap}
rtest_tap test_tap_source test_tap 1k
ctester tap_pad 0 5p
rtester tap_pad 0 1g
csensor vneg 0 {cload}
iload 0 vneg {load}
"""


def write_deck(setting, name, body, parents=True):
    includes = [setting.header, setting.cells] + ([ROOT / path for path in PARENTS] if parents else [])
    text = f"maiwell {name}\n" + "".join(f'.include "{path}"\n' for path in includes) + body + "\n.end\n"
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(setting, name, body, parents=True):
    deck = write_deck(setting, name, body, parents)
    log = setting.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, check=False)
    text = log.read_text(errors="replace")
    if done.returncode or ERRORS.search(text):
        found = ERRORS.search(text)
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {found[0] if found else ''}; see {log}")
    return deck


def read(setting, name):
    path = setting.folder / f"{name}.raw"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    return rawfile.read(path)


def control(*lines):
    return "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n"


def pump_fit(setting, tag="fit"):
    """Pump and clock driver alone on 20 pF, two loads of 1.5 us each: (open-circuit magnitude V, output resistance ohm)."""
    voc, resistance = pump_estimate(setting.process, setting.vdd)
    first = (voc - 6.3) / resistance
    second = 0.92 * first
    start = -voc + first * resistance
    body = sources(setting.vdd, cload="20p") + f"""
.param load1={first:.4g} load2={second:.4g}
iload_fit 0 vneg pwl(0 {{load1}} {FIT_WINDOW:g} {{load1}} {FIT_WINDOW + 10e-9:g} {{load2}})
xclkdrv vdd vss ck1 ck2 en pa pb qa qb clkdrv
xpump vdd vss en pa pb qa qb vneg pump
.ic v(vneg)={start:.4g}
"""
    body += initial_conditions(pump_start(write_deck(setting, tag, body), start, "xpump.")) + control(f"tran 0.1n {2 * FIT_WINDOW:g}", f"write {tag}.raw v(vneg)")
    simulate(setting, tag, body)
    waves = read(setting, tag)
    levels = [measure.average(waves["time"], waves["vneg"], stop - 0.3e-6, stop) for stop in (FIT_WINDOW, 2 * FIT_WINDOW)]
    for level in levels:
        if not -6.5 <= level <= -0.5:
            print(f"note: pump fit point at {level:.3f} V lies outside -6.5 to -0.5 V")
    return measure.thevenin((first, levels[0]), (second, levels[1]))


def equivalent(voc, resistance):
    return f"""
.subckt pump_equivalent vdd vss en pa pb qa qb vneg
vthevenin open vss {-voc:.6g}
rthevenin open vneg {resistance:.6g}
.ends
"""


def with_equivalent(deck_text):
    """The top cell with its pump replaced by the fitted equivalent, keeping every other instance name."""
    text, count = re.subn(r"(?im)^(xpump\s.*\s)pump\s*$", r"\1pump_equivalent", deck_text)
    if count != 1:
        raise BenchError("spice/maiwell.spice has no single xpump line to replace")
    return text


def top(kind="maiwell"):
    return f"xdut vdd vss ck1 ck2 vref en test_open test_tap tap_pad vneg {kind}\n"


def operating_point(setting, voc, resistance, load, tag, **options):
    """Node voltages of the whole circuit with the pump as its equivalent."""
    maiwell = with_equivalent((ROOT / "spice/maiwell.spice").read_text()).replace(".subckt maiwell ", ".subckt maiwell_equivalent ")
    body = equivalent(voc, resistance) + maiwell + sources(setting.vdd, load, **options) + top("maiwell_equivalent")
    body += control("op", f"write {tag}.raw")
    simulate(setting, tag, body, parents=True)
    point = read(setting, tag)
    return {name: float(np.real(value[0])) for name, value in point.items()
            if not name.startswith("i(") and "#" not in name and not name.startswith("xdut.xpump.")}


def pump_start(deck, vneg, prefix="xdut.xpump.", offset=0.5):
    """Initial voltages of the pump's floating nodes, stage k spanning (k-1)/6 to k/6 of vneg.

    The pumping nodes, boosted gates, wells and middle plates have no DC path, so the operating point
    needs them held. Wells and boosted gates start offset volts under the node they follow.
    """
    step = vneg / 6
    nodes = {node for device in netlist.flatten(deck) for node in device.nodes if node.startswith(prefix)}
    start = {}
    for node in nodes:
        name = node.removeprefix(prefix)
        if match := re.fullmatch(r"l(\d)", name):
            start[node] = int(match[1]) * step
        elif match := re.fullmatch(r"([ab]|g[ab])(\d)", name):
            high = (int(match[2]) - 1) * step
            start[node] = high - offset * (match[1][0] == "g")
        elif match := re.fullmatch(r"x(stage|reset)(\d)\.(\w+)", name):
            high, low = (int(match[2]) - 1) * step, int(match[2]) * step
            local = match[3]
            if local.startswith("wl") or local == "well":
                start[node] = low - offset
            elif local.startswith("wh"):
                start[node] = high - offset
            elif local in ("rail", "middle"):
                start[node] = low
            else:
                start[node] = high / 2
    return start


def initial_conditions(point):
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in sorted(point.items())
                   if name not in ("vdd", "vss", "ck1", "ck2", "ck1_source", "ck2_source") and not name.endswith("_source"))


def supply_current(waves):
    for name in ("i(vvdd)", "i(vvdd#branch)"):
        if name in waves:
            return waves[name]
    raise BenchError("the supply current was not saved")


def saved(setting, name, body):
    """A .save card of the nodes that the figures need: every kit device terminal, vneg and the supply current."""
    return netlist.save_card(write_deck(setting, name, body)) + "\n"


def transient(setting, point, load, tag, **options):
    body = sources(setting.vdd, load, **options) + top()
    point = pump_start(write_deck(setting, tag, body), point["vneg"]) | point
    body += initial_conditions(point)
    body += saved(setting, tag, body) + control(f"tran 0.1n {RUN:g}", f"write {tag}.raw")
    deck = simulate(setting, tag, body)
    return deck, read(setting, tag)


def regulation():
    setting = Setting()
    voc, resistance = pump_fit(setting)
    print(f"vth_fit = {voc:.5g}")
    print(f"rout_fit = {resistance / 1e3:.5g}")
    outputs, slopes, lowest, forwards, stresses = [], [], [], [], []
    for load in (0.0, 100e-6):
        tag = f"load{load * 1e6:.0f}u"
        point = operating_point(setting, voc, resistance, load, f"{tag}_dc")
        deck, waves = transient(setting, point, load, tag)
        time, vneg = waves["time"], waves["vneg"]
        outputs.append(measure.average(time, vneg, RUN - READ, RUN))
        slopes.append(measure.slope(time, vneg, RUN - READ, RUN) * 1e-3)
        lowest.append(float(np.min(vneg)))
        forward, stress = ratings.measure(netlist.flatten(deck), waves)
        forwards.append(forward)
        stresses.append(stress)
        if load:
            idd = -measure.average(time, supply_current(waves), RUN - READ, RUN) * 1e3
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
    print(f"forward = {forward.value:.4g}")
    print(f"stress = {stress.value:.4g}")
    print(f"worst forward at {forward.where}")
    print(f"worst stress at {stress.where}")


def probed(text):
    """The core with a double-injection probe between the ota output and the shunt."""
    text, count = re.subn(r"(?im)^(xshunt\s+\S+\s+\S+\s+)ctl(\s)", r"\1ctl_return\2", text)
    if count != 1:
        raise BenchError("spice/core.spice has no xshunt line driven by ctl")
    probe = "vprobe ctl_return ctl dc 0 ac {probe_voltage}\niprobe 0 ctl_return dc 0 ac {probe_current}\n"
    return re.sub(r"(?im)^\.ends", probe + ".ends", text.replace(".subckt core ", ".subckt core_probed "), count=1)


def stability():
    setting = Setting()
    voc, resistance = pump_fit(setting)
    print(f"vth_fit = {voc:.5g}")
    print(f"rout_fit = {resistance / 1e3:.5g}")
    core = probed((ROOT / "spice/core.spice").read_text())
    maiwell = with_equivalent((ROOT / "spice/maiwell.spice").read_text())
    maiwell = re.sub(r"(?im)^(xcore\s.*\s)core\s*$", r"\1core_probed", maiwell).replace(".subckt maiwell ", ".subckt maiwell_probed ")
    for load, test_tap in ((0.0, "0"), (100e-6, "0"), (0.0, "{vdd}")):
        tag = f"loop{load * 1e6:.0f}u" + "_tap" * (test_tap != "0")
        body = equivalent(voc, resistance) + core + maiwell + sources(setting.vdd, load, test_tap=test_tap) + top("maiwell_probed")
        body += ".param probe_voltage=1 probe_current=0\n"
        body += control("op", "ac dec 40 10 1g", f"write {tag}_v.raw",
                        "alterparam probe_voltage=0", "alterparam probe_current=1", "reset",
                        "op", "ac dec 40 10 1g", f"write {tag}_i.raw")
        simulate(setting, tag, body, parents=False)
        first, second = read(setting, f"{tag}_v"), read(setting, f"{tag}_i")
        current = next((value for name, value in second.items() if name in ("i(v.xdut.xcore.vprobe)", "i(v.xdut.xcore.vprobe#branch)")), None)
        if current is None:
            raise BenchError("the probe's current was not saved")
        gain = measure.loop_gain((first["xdut.xcore.ctl"], first["xdut.xcore.ctl_return"]), current)
        margin, crossing = measure.phase_margin(np.real(first["frequency"]), gain)
        print(f"pm = {margin:.4g}")
        print(f"ugf = {crossing:.5g}")
        print(f"dc_loop_gain_db = {20 * np.log10(abs(gain[0])):.4g}")


def pump():
    setting = Setting()
    voc, resistance = pump_estimate(setting.process, setting.vdd)
    loads = [(voc - 6.0) / resistance, 0.92 * (voc - 6.0) / resistance]
    opened, window = 0.2e-6, 3e-6
    stop = opened + 2 * window
    body = sources(setting.vdd, cload="20p", test_tap="{vdd}", test_open=f"pwl(0 0 {opened:g} 0 {opened + 10e-9:g} {{vdd}})")
    body += f"iload_test 0 vneg pwl(0 {loads[0]:.4g} {opened + window:g} {loads[0]:.4g} {opened + window + 10e-9:g} {loads[1]:.4g})\n"
    body += top()
    point = operating_point(setting, voc, resistance, loads[0], "pump_dc", test_tap="{vdd}")
    body += initial_conditions(pump_start(write_deck(setting, "pump", body), point["vneg"]) | point)
    body += saved(setting, "pump", body) + control(f"tran 0.1n {stop:g}", "write pump.raw")
    deck = simulate(setting, "pump", body)
    waves = read(setting, "pump")
    time, vneg = waves["time"], waves["vneg"]
    levels = [measure.average(time, vneg, end - 0.4e-6, end) for end in (opened + window, stop)]
    voc_fit, rout = measure.thevenin((loads[0], levels[0]), (loads[1], levels[1]))
    forward, stress = ratings.measure(netlist.flatten(deck), waves)
    print(f"rout = {rout / 1e3:.5g}")
    print(f"vth = {voc_fit:.5g}")
    print(f"vout_min = {float(np.min(vneg[time >= opened])):.6g}")
    print(f"forward = {forward.value:.4g}")
    print(f"stress = {stress.value:.4g}")
    print(f"worst forward at {forward.where}")
    print(f"worst stress at {stress.where}")
    (setting.folder / "pump.raw").unlink()


BENCHES = {"regulation": regulation, "stability": stability, "pump": pump}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "start":
        try:
            vneg = float(argv[2])
            print(initial_conditions(pump_start(argv[1], vneg, offset=0.5 if vneg else 0.0)), end="")
        except (netlist.NetlistError, ValueError) as error:
            print(f"start: error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m maiwell.benches {'|'.join(BENCHES)}, or start DECK VNEG", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, measure.MeasureError, rawfile.RawError, netlist.NetlistError, ratings.RatingsError) as error:
        print(f"{argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
