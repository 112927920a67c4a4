"""Stability bench: loop gain of the whole circuit with the pump as its fitted equivalent, 2 nF.

The cases are 0 uA, 100 uA, and 0 uA with the tester's 5 pF on tap_pad through the tap switch. The probe
injects voltage and current between the ota output and the shunt. Run as `python3 -m maiwell.stability`.
"""

import re
import sys

import numpy as np

from . import measure, sim


def probed(text):
    """The core with a double-injection probe between the ota output and the shunt.

    The schematic core names its shunt instance. In an extracted core the shunt's driver is the device
    gated by ctl whose other nodes lie in the shunt (xshunt_...), and its gate moves to the probe's far side.
    """
    text, count = re.subn(r"(?im)^(xshunt\s+\S+\s+\S+\s+)ctl(\s)", r"\1ctl_return\2", text)
    if count == 0:
        lines = []
        for line in text.split("\n"):
            words = line.split()
            if (len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == "ctl"
                    and any(node.lower().startswith("xshunt_") for node in words[1:5])):
                words[2] = "ctl_return"
                line = " ".join(words)
                count += 1
            lines.append(line)
        text = "\n".join(lines)
    if count == 0:
        raise sim.BenchError("the core has no shunt input on ctl to break")
    probe = "vprobe ctl_return ctl dc 0 ac {probe_voltage}\niprobe 0 ctl_return dc 0 ac {probe_current}\n"
    return re.sub(r"(?im)^\.ends", probe + ".ends", text.replace(".subckt core ", ".subckt core_probed "), count=1)


def core_text(setting):
    """The core as the sign-off gives it (extracted once drawn), else the schematic parent."""
    cells = setting.cells.read_text()
    found = re.search(r"(?ims)^\.subckt\s+core\s.*?^\.ends[^\n]*", cells)
    return found.group(0) + "\n" if found else (sim.ROOT / "spice/core.spice").read_text()


def loop(first, second):
    """(frequency, loop gain) from the waves of the voltage and current injection runs."""
    current = next((value for name, value in second.items() if name in ("i(v.xdut.xcore.vprobe)", "i(v.xdut.xcore.vprobe#branch)")), None)
    if current is None:
        raise sim.BenchError("the probe's current was not saved")
    if not {"frequency", "xdut.xcore.ctl", "xdut.xcore.ctl_return"} <= first.keys():
        raise sim.BenchError("the probe's voltages were not saved")
    if current.shape != first["frequency"].shape:
        raise sim.BenchError("the probe's two runs differ in length")
    return np.real(first["frequency"]), measure.loop_gain((first["xdut.xcore.ctl"], first["xdut.xcore.ctl_return"]), current)


def figures(frequency, gain):
    """The printed figures of one case: pm, ugf and dc_loop_gain_db."""
    margin, crossing = measure.phase_margin(frequency, gain)
    return {"pm": f"{margin:.4g}", "ugf": f"{crossing:.5g}", "dc_loop_gain_db": f"{20 * np.log10(abs(gain[0])):.4g}"}


def stability(setting):
    voc, resistance, _ = sim.pump_fit(setting)
    print(f"vth_fit = {voc:.5g}")
    print(f"rout_fit = {resistance / 1e3:.5g}")
    core = probed(core_text(setting))
    maiwell = sim.with_equivalent((sim.ROOT / "spice/maiwell.spice").read_text())
    maiwell = re.sub(r"(?im)^(xcore\s.*\s)core\s*$", r"\1core_probed", maiwell).replace(".subckt maiwell ", ".subckt maiwell_probed ")
    for load, test_tap in ((0.0, "0"), (100e-6, "0"), (0.0, "{vdd}")):
        tag = f"loop{load * 1e6:.0f}u" + "_tap" * (test_tap != "0")
        body = sim.equivalent(voc, resistance) + core + maiwell + sim.sources(load, test_tap=test_tap, cell="maiwell_probed")
        body += ".param probe_voltage=1 probe_current=0\n"
        body += sim.control("op", "ac dec 40 10 1g", f"write {tag}_v.raw",
                            "alterparam probe_voltage=0", "alterparam probe_current=1", "reset",
                            "op", "ac dec 40 10 1g", f"write {tag}_i.raw")
        sim.simulate(setting, tag, body, parents=False)
        printed = figures(*loop(sim.read(setting, f"{tag}_v"), sim.read(setting, f"{tag}_i")))
        for name, value in printed.items():
            print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(sim.run("stability", stability))
