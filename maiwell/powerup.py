"""Power-up bench: the whole circuit from every node at ground with no load on 2 nF, the pump as its fitted
equivalent.

vdd ramps from 0 in 100 ns, en follows it through 1 kohm, vref sits at 1.0 V and the equivalent's source
follows vdd. The bench prints the most negative vneg, when it occurs, and vneg and the ota output at the end.
Run by the sign-off as `python3 -m maiwell.powerup`.
"""

import re
import sys

import numpy as np

from . import measure, sim

RAMP = 100e-9
RUN = 60e-6
READ = 2e-6


def powered(setting, voc, resistance):
    """The deck's body: the fixture with a ramped supply, and the pump's equivalent following vdd."""
    fixture = sim.sources(cell="maiwell_equivalent")
    text, count = re.subn(r"(?im)^vvdd\s+vdd\s+0\s+\{vdd\}\s*$", f"vvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})", fixture)
    if count != 1:
        raise sim.BenchError("the fixture has no single supply line to ramp")
    # the clock driver is idle under the equivalent, so its inputs are held and their edges spare the time step
    text, clocks = re.subn(r"(?im)^(vck[12]\s+\S+\s+0\s+)pulse\(.*\)\s*$", r"\g<1>0", text)
    if clocks != 2:
        raise sim.BenchError("the fixture has no two clock sources to hold")
    text, ties = re.subn(r"(?im)^ven\s+en_source\s+0\s+\{vdd\}\s*$", "ren_tie en_source vdd 1e-3", text)
    if ties != 1:
        raise sim.BenchError("the fixture has no single enable source to tie to vdd")
    return sim.equivalent(voc, resistance, supply=setting.vdd) + sim.equivalent_top() + text


def figures(time, vneg, ctl):
    """(lowest vneg V, its time s, vneg V and ota output V averaged over the last READ of the run)."""
    time, vneg = np.asarray(time, dtype=float), np.asarray(vneg, dtype=float)
    if time.shape != vneg.shape or time.size < 2 or not np.all(np.isfinite(vneg)):
        raise measure.MeasureError("vneg is missing, garbled or differs in length from the time axis")
    lowest = int(np.argmin(vneg))
    stop = float(time[-1])
    return (float(vneg[lowest]), float(time[lowest]), measure.average(time, vneg, stop - READ, stop),
            measure.average(time, ctl, stop - READ, stop))


def powerup(setting):
    voc, resistance, _ = sim.pump_fit(setting)
    print(f"vth_fit = {voc:.5g}")
    print(f"rout_fit = {resistance / 1e3:.5g}")
    body = powered(setting, voc, resistance)
    body += ".save v(vneg) v(xdut.xcore.ctl)\n"
    body += sim.control(f"tran 10n {RUN:g}", "rusage trantime", "write powerup.raw")
    sim.simulate(setting, "powerup", body, parents=True)
    print(f"cpu_s_per_us = {sim.cost(setting, 'powerup', RUN):.4g}")
    waves = sim.read(setting, "powerup")
    if "xdut.xcore.ctl" not in waves:
        raise sim.BenchError("the run saved no ota output")
    time, vneg, ctl = waves["time"], waves["vneg"], waves["xdut.xcore.ctl"]
    grid = np.linspace(0, RUN, 3001)
    np.savetxt(setting.folder / "powerup_vneg.csv", np.column_stack([grid, np.interp(grid, time, vneg), np.interp(grid, time, ctl)]),
               delimiter=",", header="time_s,vneg_v,ctl_v", comments="")
    (setting.folder / "powerup.raw").unlink()
    lowest, when, end, ctl_end = figures(time, vneg, ctl)
    print(f"vout_min = {lowest:.6g}")
    print(f"time_min = {when * 1e6:.4g}")
    print(f"vout_end = {end:.6g}")
    print(f"ctl_end = {ctl_end:.5g}")


if __name__ == "__main__":
    sys.exit(sim.run("powerup", powerup))
