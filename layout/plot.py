import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import LAYERS  # noqa: E402

# drawn bottom to top
STYLE = [("dnwell", "#c8b4e0", 0.5), ("nwell", "#e6d690", 0.5), ("diff", "#5ab45a", 0.8),
         ("tap", "#2e7d32", 0.8), ("poly", "#d04040", 0.7), ("m1", "#4a7fd0", 0.45),
         ("m2", "#d08a3a", 0.45), ("m3", "#7a4ab0", 0.35), ("capm", "#404040", 0.35)]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=110)
    for name, colour, alpha in STYLE:
        region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        shapes = [[(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"core, {box.width():.0f} x {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
