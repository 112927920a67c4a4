import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clamp  # noqa: E402
import divider  # noqa: E402
import ota  # noqa: E402
import shunt  # noqa: E402
from devices import box, label, vias  # noqa: E402

PORTS = ["vdd", "vss", "vref", "en", "test_open", "tap", "vneg"]

# block port to core net, blocks left to right
BLOCKS = [
    (ota, {"vdd": "vdd", "vss": "vss", "inp": "tap", "inn": "vss", "out": "ctl"}),
    (divider, {"vref": "vref", "tap": "tap", "vneg": "vneg", "vss": "vss"}),
    (shunt, {"vdd": "vdd", "vss": "vss", "ctl": "ctl", "test_open": "test_open", "en": "en", "vneg": "vneg"}),
    (clamp, {"vdd": "vdd", "vss": "vss", "en": "en", "vneg": "vneg"}),
]

# m3 tracks under the blocks, bottom first, with their widths
TRACKS = [("vneg", 4000), ("vss", 4000), ("vdd", 4000), ("ctl", 1000), ("tap", 1000),
          ("vref", 1000), ("en", 1000), ("test_open", 1000)]
TRACK_SPACE = 1500
BLOCK_GAP = 8000
EDGE = 2000


def draw(layout):
    cell = layout.create_cell("core")

    track_y, y = {}, EDGE
    for net, width in TRACKS:
        track_y[net] = (y, y + width)
        y += width + TRACK_SPACE
    base = y + 3000

    # blocks in a row above the channel
    stubs, x = {}, EDGE
    for module, nets in BLOCKS:
        child, ports = module.draw(layout)
        outline = child.bbox()
        offset = db.Vector(x - outline.left, base - outline.bottom)
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))
        for port, net in nets.items():
            stubs.setdefault(net, []).append(ports[port].moved(offset))
        x += outline.width() + BLOCK_GAP
    right = x - BLOCK_GAP

    # m2 down from every port, via2 onto its track
    for net, (y0, y1) in track_y.items():
        found = stubs.get(net, [])
        if not found:
            raise SystemExit(f"layout: no block has a port on {net}")
        left = min(p.left for p in found)
        if net in PORTS:
            left = min(left, EDGE)
        box(cell, "m3", left, y0, max(p.right for p in found), y1)
        for p in found:
            box(cell, "m2", p.left, y0, p.right, p.bottom)
            vias(cell, db.Box(p.left, y0, p.right, y1), "m2", "m3")
        if net in PORTS:
            label(cell, "m3", db.Box(left, y0, left + 1000, y1), net)

    box(cell, "boundary", 0, 0, right + EDGE, cell.bbox().top + EDGE)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    area = top.dbbox()
    print(f"core: {area.width():.1f} x {area.height():.1f} um")
