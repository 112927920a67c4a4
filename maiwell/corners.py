"""Model headers for the block decks, one file per corner, written to build/corners/.

Usage: python3 -m maiwell.corners FOLDER

The sign-off writes its own headers for the rows. Block decks include these instead, so that a deck runs by
hand at the same corners and at the crossings, which the rows do not cover.
"""

import os
import sys
from pathlib import Path

# name: process, resistors, capacitors, temperature (C), supply (V)
CORNERS = {
    "tt": ("tt", "typical", "typical", 27, 1.8),
    "ss_cold": ("ss", "low", "low", -20, 1.62),
    "ff_hot": ("ff", "high", "high", 85, 1.98),
    "ss_cold_passive_high": ("ss", "high", "high", -20, 1.62),
    "ff_hot_low_supply": ("ff", "high", "high", 85, 1.62),
    "tt_res_low_cap_high": ("tt", "low", "high", 27, 1.8),
    "tt_res_high_cap_low": ("tt", "high", "low", 27, 1.8),
}
CROSSINGS = ["ss_cold_passive_high", "ff_hot_low_supply", "tt_res_low_cap_high", "tt_res_high_cap_low"]


def header(process, resistors, capacitors, temperature, supply, root=None):
    kit = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    short = {"typical": "nom"}
    lines = [f".param {name}={value}" for name, value in
             [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{short.get(resistors, resistors)}.spice",
             f"continuous/parameters_cap_{short.get(capacitors, capacitors)}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{resistors}__cap_{capacitors}.spice", f"rescap/res_{resistors}__cap_{capacitors}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise FileNotFoundError(f"the kit has no {', '.join(missing)} under {kit}")
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temperature}", f".param vdd={supply}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m maiwell.corners FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for name, corner in CORNERS.items():
            (folder / f"{name}.spice").write_text(header(*corner))
    except FileNotFoundError as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 1
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
