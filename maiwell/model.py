"""Model bench: the real-number model's start-up from ground, and its output at 100 uA against the transistors.

The core runs alone with vneg forced (a DC sweep, an AC run and a step) and the pump fit runs as in the
regulation bench; their figures are the model's parameters. The model is compiled with them and runs through
d_cosim from every node at ground with en rising, 2 nF and 100 uA; the whole circuit then runs 2 us at 100 uA
as the regulation bench does. Run by the sign-off as `python3 -m maiwell.model`.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import extraction, measure, rawfile, regulation, sim

SOURCE = sim.ROOT / "model/maiwell.sv"
DECK = sim.ROOT / "model/maiwell.sp"
LOAD = 100e-6
CAPACITANCE = 2e-9
SWEEP = (-6.4, -5.6, 5e-3)
FINE = (8e-3, 25e-6)
# the ac run and the step start where the ota output is at this share of its swing, near its regulation level
WORKING = 0.8
STEP = -1.4
STEP_READ = (1e-6, 4e-6)
ENABLE_TIME = 20e-9
RUN = 400e-6
SETTLED_READ = 10e-6
SETTLED_DRIFT = 1e-3
BAND = 0.01
COMPILE_ERRORS = re.compile(r"(?m)^%Error|error:|Can not find|Cannot open")
MODEL_ERRORS = re.compile(r"(?im)d_cosim failed|cannot open shared library|mismatched xspice/co-simulator|no entry function")


def core_fixture(vneg):
    return f"""
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vref vref_source 0 1.0
rref vref_source vref 100
ven en_source 0 {{vdd}}
ren en_source en 1k
vtest_open test_open_source 0 0
rtest_open test_open_source test_open 1k
xcore vdd vss vref en test_open tap vneg core
vforce vneg 0 {vneg}
"""


def core_run(setting, tag, vneg, *analysis):
    body = core_fixture(vneg) + sim.control(*analysis, f"write {tag}.raw v(vneg) v(tap) v(xcore.ctl) i(vforce) i(vref)")
    sim.simulate(setting, tag, body, parents=False)
    waves = sim.read(setting, tag)
    (setting.folder / f"{tag}.raw").unlink()
    return waves


def column(waves, name):
    if name not in waves:
        raise sim.BenchError(f"the run saved no {name}")
    return np.real(waves[name])


def core_parameters(setting):
    """Divider, ota and shunt of the core in place, from a coarse and a fine DC sweep, an AC run and a step."""
    low, high, step = SWEEP
    coarse = core_run(setting, "core_sweep", -6.0, f"dc vforce {low} {high} {step}")
    ctl = column(coarse, "xcore.ctl")
    vneg = column(coarse, "vneg")
    middle = (ctl[0] + ctl[-1]) / 2
    crossing = np.nonzero(np.diff(np.sign(ctl - middle)))[0]
    if not crossing.size:
        raise sim.BenchError("the ota output does not cross the middle of its swing in the sweep")
    centre = float(vneg[crossing[0]])
    span, fine_step = FINE
    fine = core_run(setting, "core_fine", -6.0, f"dc vforce {centre - span:.6f} {centre + span:.6f} {fine_step}")

    both = {name: np.concatenate([column(coarse, name), column(fine, name)]) for name in ("tap", "xcore.ctl")}
    ratio, vref, resistance = extraction.divider(vneg, column(coarse, "tap"), -column(coarse, "i(vref)"))
    gain, offset, ota_low, ota_high = extraction.ota_static(both["tap"], both["xcore.ctl"])
    # the fine sweep alone, so that the driver limit is read at the regulated vneg; the divider's share
    # (vref's current) leaves the shunt
    gm, threshold, limit = extraction.shunt(column(fine, "xcore.ctl"), column(fine, "i(vforce)") + column(fine, "i(vref)"))

    fine_ctl, fine_vneg = column(fine, "xcore.ctl"), column(fine, "vneg")
    level = ota_low + WORKING * (ota_high - ota_low)
    order = np.argsort(fine_ctl)
    working = float(np.interp(level, fine_ctl[order], fine_vneg[order]))
    ac = core_run(setting, "core_ac", f"dc {working:.7f} ac 1", "op", "ac dec 20 0.1 100meg")
    ac_gain, gbw, zero = extraction.ota_response(np.real(ac["frequency"]), ac["xcore.ctl"] / ac["tap"])
    if not np.isfinite(zero):
        raise sim.BenchError("the ota response shows no zero of its nulling resistor")

    edge = f"pwl(0 {working:.7f} 10n {working:.7f} 20n {working + STEP:.7f})"
    stepped = core_run(setting, "core_step", edge, f"tran 2n {STEP_READ[1]:g}")
    slew = extraction.slew(stepped["time"], column(stepped, "xcore.ctl"), *STEP_READ, direction=-1)

    return {"vref": vref, "divider_ratio": ratio, "divider_resistance": resistance, "ota_gain": gain,
            "ota_offset": offset, "ota_gbw": gbw, "ota_zero": zero, "ota_slew": slew, "ota_low": ota_low,
            "ota_high": ota_high, "shunt_gm": gm, "shunt_threshold": threshold, "shunt_limit": limit,
            "ota_ac_gain": ac_gain}


# printed scale of each parameter, to V, kohm, mV, kHz, V/us, mA/V and mA
PRINTED = {"vth_fit": 1, "rout_fit": 1e-3, "vref": 1, "divider_ratio": 1, "divider_resistance": 1e-3, "ota_gain": 1,
           "ota_ac_gain": 1, "ota_offset": 1e3, "ota_gbw": 1e-3, "ota_zero": 1e-3, "ota_slew": 1e-6, "ota_low": 1,
           "ota_high": 1, "shunt_gm": 1e3, "shunt_threshold": 1, "shunt_limit": 1e3}


def report(parameters):
    for name, scale in PRINTED.items():
        print(f"{name} = {parameters[name] * scale:.6g}")


def shim(folder):
    """The installed d_cosim shim for Verilator, with its context kept alive.

    The shim's setup frees the VerilatedContext on return, so the model's clock reads freed memory and under
    ngspice the model never advanced (doc/notes/model-dcosim-context.md). The copy allocates it for good.
    """
    installed = Path(shutil.which("ngspice") or "ngspice").resolve().parent.parent / "share/ngspice/scripts/src"
    if not (installed / "verilator_shim.cpp").is_file():
        raise sim.BenchError(f"the d_cosim shim is not under {installed}")
    target = folder / "shim"
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(installed, target)
    path = target / "verilator_shim.cpp"
    text = path.read_text()
    freed = "const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};"
    if text.count(freed) == 1 and text.count("new Vlng{contextp.get()}") == 1:
        text = text.replace(freed, "VerilatedContext *contextp{new VerilatedContext};")
        text = text.replace("new Vlng{contextp.get()}", "new Vlng{contextp}")
    elif "unique_ptr<VerilatedContext>" in text:
        raise sim.BenchError(f"{installed}/verilator_shim.cpp frees its context in a way this bench does not know")
    path.write_text(text)
    return target


def compile_model(folder, parameters):
    """Compiles model/maiwell.sv with the parameters through vlnggen; returns the shared library."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "maiwell.v"
    # vlnggen names the library after a source ending in .v, and would write ".so" for maiwell.sv
    source.unlink(missing_ok=True)
    source.symlink_to(SOURCE)
    library = folder / "maiwell.so"
    library.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(f"setcs sourcepath = ( '{shim(folder)}' $sourcepath )\n")
    options = [f"-G{name}={value:.9e}" for name, value in parameters.items()]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / "compile.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "vlnggen", "--", "--timing", "-j", "1", *options, source.name], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                              check=False)
    text = log.read_text(errors="replace")
    found = COMPILE_ERRORS.search(text)
    if done.returncode or found or not library.is_file():
        raise sim.BenchError(f"the model did not compile (exit {done.returncode}): {found[0] if found else 'no library'}; see {log}")
    return library


def model_parameters(parameters):
    names = ("vth_fit", "rout_fit", "vref", "divider_ratio", "divider_resistance", "ota_gain", "ota_offset",
             "ota_gbw", "ota_zero", "ota_slew", "ota_low", "ota_high", "shunt_gm", "shunt_threshold", "shunt_limit")
    return {name: parameters[name] for name in names} | {"capacitance": CAPACITANCE, "load_current": LOAD}


def run_model(folder, tag, stop, load_on=0.0, load_width=1.0):
    """Runs the model compiled in folder through d_cosim; returns (time, vneg). The load is on from load_on for load_width."""
    settings = f".param enable_time={ENABLE_TIME:g} stop_time={stop:g} load_on={load_on:g} load_width={load_width:g}"
    deck, count = re.subn(r"(?m)^\.param enable_time=.*$", settings, DECK.read_text())
    if count != 1:
        raise sim.BenchError(f"{DECK} has no single .param line of its run settings")
    (folder / f"{tag}.sp").write_text(deck)
    raw = folder / "maiwell.raw"
    raw.unlink(missing_ok=True)
    sim.batch(folder, tag, (sim.ERRORS, MODEL_ERRORS))
    if not raw.is_file():
        raise sim.BenchError(f"the model run {tag} wrote no raw file; see {folder / f'{tag}.log'}")
    waves = rawfile.read(raw)
    raw.unlink()
    if "vneg" not in waves:
        raise sim.BenchError(f"the model run {tag} saved no vneg")
    return np.asarray(waves["time"]), np.asarray(waves["vneg"])


def startup_figures(time, vneg, enable_time=ENABLE_TIME):
    """(start-up time s from en rising, lowest vneg V, settled vneg V) of a model start-up."""
    stop = time[-1]
    final = measure.average(time, vneg, stop - SETTLED_READ, stop)
    drift = abs(measure.slope(time, vneg, stop - 2 * SETTLED_READ, stop)) * 2 * SETTLED_READ
    if drift > SETTLED_DRIFT:
        raise sim.BenchError(f"the model has not settled by {stop * 1e6:g} us: it drifts {drift * 1e3:.2f} mV over the last {2 * SETTLED_READ * 1e6:g} us")
    outside = np.nonzero(np.abs(vneg - final) > BAND * abs(final))[0]
    if not outside.size or outside[-1] + 1 >= time.size:
        raise sim.BenchError("the model's output never enters or never leaves its 1% band")
    return float(time[outside[-1] + 1] - enable_time), float(np.min(vneg)), final


def transistors(setting, voc, resistance, state):
    """vneg of the whole circuit at 100 uA, read as the regulation bench reads it."""
    tag = f"load{LOAD * 1e6:.0f}u"
    point = sim.operating_point(setting, voc, resistance, LOAD, f"{tag}_dc")
    _, waves = regulation.transient(setting, point, state, LOAD, tag)
    (setting.folder / f"{tag}.raw").unlink()
    return measure.average(waves["time"], waves["vneg"], regulation.RUN - regulation.READ, regulation.RUN)


def model(setting):
    parameters = core_parameters(setting)
    voc, resistance, state = sim.pump_fit(setting)
    parameters |= {"vth_fit": voc, "rout_fit": resistance}
    report(parameters)
    (setting.folder / "model_parameters.json").write_text(json.dumps(model_parameters(parameters), indent=1) + "\n")

    build = setting.folder / "model"
    compile_model(build, model_parameters(parameters))
    time, vneg = run_model(build, "startup", RUN)
    startup, lowest, final = startup_figures(time, vneg)
    grid = np.linspace(0, RUN, 2001)
    np.savetxt(setting.folder / "model_startup.csv", np.column_stack([grid, np.interp(grid, time, vneg)]),
               delimiter=",", header="time_s,vneg_v", comments="")

    vout_tran = transistors(setting, voc, resistance, state)
    print(f"startup = {startup * 1e6:.4g}")
    print(f"vout_min = {lowest:.5g}")
    print(f"vout_model = {final:.5g}")
    print(f"vout_tran = {vout_tran:.5g}")
    print(f"model_error = {abs(final - vout_tran) * 1e3:.4g}")


if __name__ == "__main__":
    sys.exit(sim.run("model", model))
