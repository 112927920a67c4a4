"""Plots vneg of the regulation bench's two transients: python3 -m maiwell.plot RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy as np


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m maiwell.plot RUN_FOLDER OUT.png")
    files = sorted(Path(argv[0]).rglob("load*_vneg.csv"))
    if not files:
        sys.exit(f"plot: no load*_vneg.csv under {argv[0]}")
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for path in files:
        time, vneg = np.loadtxt(path, delimiter=",", skiprows=1, unpack=True)
        axes.plot(time * 1e6, vneg, label=f"{path.parent.name}, {path.stem.split('_')[0].removeprefix('load')}A")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vneg (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")


if __name__ == "__main__":
    main()
