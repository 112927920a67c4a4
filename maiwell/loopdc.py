"""DC loop bench: the whole circuit at its operating point with the pump as its equation equivalent.

The equivalent is the pump's estimate at the corner's process and supply, so a sample's spread comes from
the core's mismatch alone. Run as `python3 -m maiwell.loopdc`.
"""

import sys

from . import sim


def loopdc(setting):
    voc, resistance = sim.pump_estimate(setting.process, setting.vdd)
    # a statistic takes one value a sample, so the loaded output is vout_dc and the unloaded one is reported
    for load, name in ((0.0, "vout_dc_noload"), (100e-6, "vout_dc")):
        point = sim.operating_point(setting, voc, resistance, load, f"loop{load * 1e6:.0f}u")
        print(f"{name} = {point['vneg']:.6g}")


if __name__ == "__main__":
    sys.exit(sim.run("loopdc", loopdc))
