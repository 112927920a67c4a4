"""DC loop bench: the whole circuit at its operating point with the pump as its equation equivalent.

The equivalent is the pump's estimate at the corner's process and supply, so a sample's spread comes from
the core's mismatch alone. Run as `python3 -m maiwell.loopdc`.
"""

import sys

from . import sim


def loopdc(setting):
    voc, resistance = sim.pump_estimate(setting.process, setting.vdd)
    for load in (0.0, 100e-6):
        point = sim.operating_point(setting, voc, resistance, load, f"loop{load * 1e6:.0f}u")
        print(f"vout_dc = {point['vneg']:.6g}")


if __name__ == "__main__":
    sys.exit(sim.run("loopdc", loopdc))
