import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import box, grow, mim, outlined, res, ring, vias, wire, write_alone  # noqa: E402

UNITS = {
    "XR1": ("vref", "vref"), "XR2": ("vref", "upper1"), "XR3": ("upper1", "tap"),
    "XR4": ("tap", "lower1"), "XR5": ("lower1", "lower2"), "XR6": ("lower2", "lower3"),
    "XR7": ("lower3", "lower4"), "XR8": ("lower4", "lower5"), "XR9": ("lower5", "lower6"),
    "XR10": ("lower6", "lower7"), "XR11": ("lower7", "lower8"), "XR12": ("lower8", "lower9"),
    "XR13": ("lower9", "lower10"), "XR14": ("lower10", "lower11"), "XR15": ("lower11", "vneg"),
    "XR16": ("vneg", "vneg"),
}
DUMMIES = ("XR1", "XR16")

# the upper leg takes the 4th and 11th working places, so both legs share the row's centroid
ROW = ["XR1", "XR7", "XR8", "XR9", "XR2", "XR10", "XR11", "XR12", "XR13", "XR14", "XR15",
       "XR3", "XR4", "XR5", "XR6", "XR16"]

# m1 tracks, bottom first
TRACKS = ["lower6", "tap", "vneg", "vref", "lower3", "upper1"]

RES_WIDTH, RES_LENGTH, SEGMENTS = 1.41, 216, 2
CAP_SIDE = 24
WIDTH = 1410
PITCH = 2410
HEAD = 2160
SEGMENT = 108000
EDGE = 2000
RING_WIDTH = 600
RING_GAP = 1000
LINE = 600
TRACK_PITCH = 1000
CAP_Y = 4000
TRACK_Y = 30500
# mim() puts the top plate pad 1.5 um right of the capm, 1.2 um wide
TOP_PAD_X = CAP_SIDE * 1000 + 2100


def segment_x(x0, k):
    return x0 + k * PITCH + WIDTH // 2


def gap_x(x0, k):
    return segment_x(x0, k) + PITCH // 2


def draw(layout, labels=False):
    cell = layout.create_cell("divider")
    x0 = EDGE + RING_WIDTH + RING_GAP
    track_y = {net: TRACK_Y + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
    ring_bottom = max(track_y.values()) + LINE // 2 + 600
    y0 = ring_bottom + RING_WIDTH + RING_GAP
    risers = {net: [] for net in TRACKS}

    # resistor row
    heads = []
    for i, name in enumerate(ROW):
        r = res(cell, x0 + 2 * i * PITCH, y0, RES_WIDTH, RES_LENGTH, SEGMENTS, PITCH)
        first, second = UNITS[name]
        heads += [[first, r["a"], True], [second, r["b"], True]]
    top = y0 + 2 * HEAD + SEGMENT - 160
    body = db.Box(x0, y0, x0 + (2 * len(ROW) - 1) * PITCH + WIDTH, top)
    for layer, e in (("psdm", 110), ("npc", 95), ("rpm", 200)):
        g = grow(body, e)
        box(cell, layer, g.left, g.bottom, g.right, g.top)

    # neighbouring units joined
    for k in range(1, len(heads) - 1, 2):
        (net, b, _), after = heads[k], heads[k + 1]
        if net == after[0]:
            box(cell, "m1", b.left, b.bottom, after[1].right, after[1].top)
            after[2] = False

    # dummies shorted end to end
    for name, outer in ((DUMMIES[0], -1), (DUMMIES[1], 1)):
        i = ROW.index(name)
        a, b = heads[2 * i][1], heads[2 * i + 1][1]
        box(cell, "m1", a.left, a.bottom, b.right, a.top)
        heads[2 * i + 1][2] = False
        edge = a if outer < 0 else b
        x = edge.left - 700 if outer < 0 else edge.right + 300
        box(cell, "m1", x, edge.bottom, x + 400, top - 30)
        box(cell, "m1", min(x, edge.left), top - HEAD + 30, max(x + 400, edge.right), top - 30)
        box(cell, "m1", min(x, edge.left), edge.bottom, max(x + 400, edge.right), edge.top)

    # head risers
    for net in {h[0] for h in heads} - set(TRACKS):
        assert sum(h[2] for h in heads if h[0] == net) == 1, f"{net} needs a track"
    for k, (net, _, free) in enumerate(heads):
        if not free or net not in TRACKS:
            continue
        x = segment_x(x0, k)
        vias(cell, db.Box(x - LINE // 2, y0 + 300, x + LINE // 2, y0 + 300 + LINE), "m1", "m2")
        wire(cell, "m2", x, track_y[net], x, y0 + 300 + LINE // 2, LINE)
        risers[net].append(x)

    # substrate ring
    right = body.right + RING_GAP + RING_WIDTH
    outer = db.Box(EDGE, ring_bottom, right, top + RING_GAP + RING_WIDTH)
    ring(cell, outer, RING_WIDTH, "p")

    # feed-forward capacitor pair
    x_tap = gap_x(x0, 11)
    x_vneg = gap_x(x0, 13)
    upper = mim(cell, x_tap - TOP_PAD_X, CAP_Y, CAP_SIDE, CAP_SIDE)
    lower = mim(cell, x_vneg + 800, CAP_Y, CAP_SIDE, CAP_SIDE)
    assert upper["top"].left < x_tap - LINE // 2 and x_tap + LINE // 2 < upper["top"].right

    ports = {}
    port_top = 1000

    # vref port
    x = segment_x(x0, 0) - PITCH // 2
    wire(cell, "m2", x, port_top, x, track_y["vref"], LINE)
    ports["vref"] = box(cell, "m2", x - 500, 0, x + 500, port_top)
    risers["vref"].append(x)

    # tap port through the top pad
    wire(cell, "m2", x_tap, port_top, x_tap, track_y["tap"], LINE)
    ports["tap"] = box(cell, "m2", x_tap - 500, 0, x_tap + 500, port_top)
    risers["tap"].append(x_tap)

    # vneg port and bottom plate
    wire(cell, "m2", x_vneg, port_top, x_vneg, track_y["vneg"], LINE)
    pad = lower["bot"]
    box(cell, "m2", x_vneg, pad.bottom, pad.right, pad.top)
    ports["vneg"] = box(cell, "m2", x_vneg - 500, 0, x_vneg + 3500, port_top)
    risers["vneg"].append(x_vneg)

    # shared capacitor plate
    pad = upper["bot"]
    x = segment_x(x0, 0) + 400
    box(cell, "m2", x - LINE // 2, pad.bottom, pad.right, pad.top)
    wire(cell, "m2", x, pad.bottom + LINE // 2, x, track_y["lower6"], LINE)
    risers["lower6"].append(x)
    pad = lower["top"]
    x = pad.center().x
    wire(cell, "m2", x, pad.top, x, track_y["lower6"], LINE)
    risers["lower6"].append(x)

    # vss from the ring
    corner = vias(cell, db.Box(right - RING_WIDTH, ring_bottom, right, ring_bottom + RING_WIDTH), "m1", "m2")
    box(cell, "m2", corner.left, port_top, corner.right, corner.top)
    ports["vss"] = box(cell, "m2", right - 4000, 0, right, port_top)

    # tracks
    for net, xs in risers.items():
        y = track_y[net]
        wire(cell, "m1", min(xs), y, max(xs), y, LINE)
        for x in xs:
            vias(cell, db.Box(x - LINE // 2, y - LINE // 2, x + LINE // 2, y + LINE // 2), "m1", "m2")

    outline = db.Box(0, 0, right + EDGE, outer.top + EDGE)
    return outlined(cell, outline, ports, labels)


if __name__ == "__main__":
    layout, cell, ports = write_alone(draw, "divider")
    print(cell.bbox())
