import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import box, outlined, grow, hvi, isolated_pwell, mos, nwell, res, ring, vias, write_alone  # noqa: E402

PIN = 500
TRACK = 500
PITCH = 800


def stack(cell, x, y, lower="m1", upper="m4"):
    return vias(cell, db.Box(x - PIN // 2, y - PIN // 2, x + PIN // 2, y + PIN // 2), lower, upper)


def centre(b):
    return b.center().x, b.center().y


def hwire(cell, layer, x0, x1, y, width=TRACK):
    h = width // 2
    return box(cell, layer, min(x0, x1) - h, y - h, max(x0, x1) + h, y + width - h)


def vwire(cell, layer, x, y0, y1, width=TRACK):
    h = width // 2
    return box(cell, layer, x - h, min(y0, y1) - h, x + width - h, max(y0, y1) + h)


def transistor(cell, x, y, kind, w, l, nf=1, gate="above"):
    """mos() with its gate pad brought to a via stack, above the pad or to its left"""
    m = mos(cell, x, y, kind, w, l, nf)
    pad = m["g"]
    if gate == "above":
        top = m["d"].center().y + PIN // 2
        box(cell, "m1", pad.left, pad.bottom, pad.right, top - PIN)
        m["gs"] = vias(cell, db.Box(pad.right - PIN, top - PIN, pad.right, top), "m1", "m4")
    else:
        cy = pad.center().y - pad.center().y % 5
        box(cell, "m1", pad.left - 130, pad.bottom, pad.right, pad.top)
        m["gs"] = vias(cell, db.Box(pad.left - 130 - PIN, cy - PIN // 2, pad.left - 130, cy + PIN // 2),
                       "m1", "m4")
    return m


def bus_pin(cell, bus, side, at=None, reach=200, upper="m4"):
    """via stack beside an m2 bus, joined by m2; at is the stack centre along the bus"""
    if side in ("up", "down"):
        x = bus.center().x if at is None else at
        x -= x % 5
        if side == "up":
            y0, y1 = bus.top, bus.top + reach + PIN
        else:
            y0, y1 = bus.bottom - reach - PIN, bus.bottom
        box(cell, "m2", x - PIN // 2, y0, x + PIN // 2, y1)
        yc = y1 - PIN // 2 if side == "up" else y0 + PIN // 2
        return stack(cell, x, yc, "m2", upper)
    y = bus.center().y
    y -= y % 5
    if side == "right":
        x0, x1 = bus.right, bus.right + reach + PIN
    else:
        x0, x1 = bus.left - reach - PIN, bus.left
    box(cell, "m2", x0, bus.bottom, x1, bus.top)
    xc = x1 - PIN // 2 if side == "right" else x0 + PIN // 2
    return stack(cell, xc, y, "m2", upper)


def drop(cell, pin, track_y):
    """m4 from a stack to a horizontal m3 track, with the via at the track"""
    x, y = centre(pin)
    vwire(cell, "m4", x, y, track_y)
    stack(cell, x, track_y, "m3", "m4")


def channel(cell, y, pins):
    """one m3 track a net from y up, each pin dropped to its track in m4"""
    for k, group in enumerate(pins.values()):
        ty = y + k * PITCH
        xs = [centre(b)[0] for b in group]
        hwire(cell, "m3", min(xs), max(xs), ty)
        for b in group:
            drop(cell, b, ty)


def head_pin(cell, head):
    """via stack on the m1 head of a 0.69 um resistor"""
    return vias(cell, grow(head, -55, -800), "m1", "m4")


def res_pin(cell, head, side):
    """m1 head of a resistor widened sideways to a full via stack"""
    y = head.bottom + PIN // 2 + 100
    if side == "left":
        b = db.Box(head.right - PIN, y - PIN // 2, head.right, y + PIN // 2)
    else:
        b = db.Box(head.left, y - PIN // 2, head.left + PIN, y + PIN // 2)
    return vias(cell, b, "m1", "m4")


def draw(layout, labels=False):
    cell = layout.create_cell("shunt")
    yd = 9000

    # lv pfets, body vdd
    xm13 = transistor(cell, 3500, yd, "p", 14, 14)
    xm9 = transistor(cell, 19300, yd, "p", 1, 2)
    xm3 = transistor(cell, 23000, yd, "p", 8, 4, 2)
    xm4 = transistor(cell, 33100, yd, "p", 8, 4, 2)
    xm5 = transistor(cell, 43600, yd, "p", 4, 0.15, 1, gate="left")
    lv = db.Box(2000, yd - 1500, xm5["box"].right + 1200, xm13["box"].top + 1000)
    ring(cell, lv, 500, "n")
    nwell(cell, grow(lv, 180))

    # xm13 drain to its source
    d, s = xm13["d"], xm13["s"]
    box(cell, "m2", d.right - 320, s.bottom, d.right, d.top)
    box(cell, "m2", s.left, s.bottom, d.right, s.top)

    # sources to the tap ring
    for m in (xm13, xm9, xm3, xm4):
        s = m["s"]
        box(cell, "m2", s.left, lv.bottom, s.right, s.bottom)
        vias(cell, db.Box(s.left, lv.bottom, s.right, lv.bottom + 500), "m1", "m2")

    # bias_p mirror, and the limit node to xm5, whose upper bus is its source
    g3, g4 = xm3["gs"], xm4["gs"]
    box(cell, "m2", g3.left, xm3["d"].bottom, g4.right, xm3["d"].top)
    box(cell, "m2", xm4["d"].left, xm4["d"].bottom, xm5["d"].right, xm4["d"].top)

    # hv pfets, body vdd
    x2 = lv.right + 3000
    xm6 = transistor(cell, x2 + 2000, yd, "p5", 16, 4, 2)
    xm10 = transistor(cell, xm6["box"].right + 1500, yd, "p5", 1, 1)
    hv = db.Box(x2, yd - 1500, xm10["box"].right + 2600, xm6["box"].top + 1000)
    ring(cell, hv, 500, "n", True)

    # the 5 V ring taps need 0.33 um of nwell around them (diff/tap.19), not the 0.18 of lv taps
    nwell(cell, grow(hv, 330))
    hvi(cell, grow(hv, 330))
    box(cell, "m1", lv.right - 500, lv.bottom, hv.left + 500, lv.bottom + 500)

    # source from xm5 to xm6
    box(cell, "m2", xm5["s"].left, xm5["s"].bottom, xm6["s"].right, xm5["s"].top)

    # nfets, body vss
    x3 = hv.right + 3000
    xm1 = transistor(cell, x3 + 2000, yd, "n", 20, 2, 2)
    xm2 = transistor(cell, xm1["box"].right + 1500, yd, "n", 20, 2, 2)
    nf = db.Box(x3, yd - 1500, xm2["box"].right + 1500, xm1["box"].top + 1000)
    ring(cell, nf, 500, "p")
    box(cell, "m2", xm1["gs"].left, xm1["d"].bottom, xm2["gs"].right, xm1["d"].top)

    # isolated p-well at vneg
    # xm7's lower bus is its drain at vss and its upper bus the source to xr3, since lvs swaps the two freely
    x4, y4 = nf.right + 4500, 4580
    y7 = y4 + 2300
    xm7 = transistor(cell, x4 + 2300, y7, "n5", 240, 0.5, 8)
    ys = xm7["diff"].top + 6300
    xm8 = transistor(cell, x4 + 3300, ys, "n5", 4, 0.5)
    xm11 = transistor(cell, xm8["box"].right + 1500, ys, "n5", 4, 0.5)
    xm12 = transistor(cell, xm11["box"].right + 2200, ys, "n5", 1, 2)
    inner = db.Box(x4, y4, max(m["box"].right for m in (xm7, xm12)) + 2100, xm8["box"].top + 2300)
    iso_taps, _ = isolated_pwell(cell, inner)
    well = grow(inner, -600)
    ring(cell, well, 500, "p", True)

    # hvi covers the whole well and its nwell ring, because the 5 V p-taps sit 0.6 um from that ring,
    # closer than the 0.825 um that an lv nwell needs (hvi.5)
    outer = grow(inner, 1430)
    hvi(cell, outer)

    # replica and hold diodes, sources to the ring
    box(cell, "m2", xm8["gs"].left, xm8["d"].bottom, xm8["d"].right, xm8["d"].top)
    box(cell, "m2", xm12["gs"].left, xm12["d"].bottom, xm12["d"].right, xm12["d"].top)
    s8, s12 = xm8["s"], xm12["s"]
    box(cell, "m2", well.left, s8.bottom, s12.right, s8.top)
    vias(cell, db.Box(well.left, s8.bottom, well.left + 500, s8.top), "m1", "m2")

    # shunt resistor beside the well
    xr = outer.right + 2000
    yr = xm7["diff"].top - 2880
    xr3 = res(cell, xr, yr, 5.73, 2, 1)
    low = box(cell, "m2", xm7["d"].left, xm7["d"].top, xr3["b"].right, xm7["d"].top + 4000)
    vias(cell, db.Box(xr3["b"].left, low.bottom, xr3["b"].right, xr3["b"].top), "m1", "m2")
    vneg_strap = box(cell, "m2", xr3["a"].left, 1500, xr3["a"].right, xr3["a"].top)
    vias(cell, xr3["a"], "m1", "m2")
    side = db.Box(well.right - 500, y7 + 2000, vneg_strap.left, y7 + 6000)
    box(cell, "m2", side.left, side.bottom, side.right, side.top)
    vias(cell, db.Box(side.left, side.bottom, side.left + 500, side.top), "m1", "m2")

    # ports and the vss strap
    ports = {
        "vdd": db.Box(7000, 0, 11000, 1000),
        "vss": db.Box(14000, 0, 18000, 1000),
        "ctl": db.Box(21000, 0, 22000, 1000),
        "test_open": db.Box(25000, 0, 26000, 1000),
        "en": db.Box(29000, 0, 30000, 1000),
    }
    v = vneg_strap
    ports["vneg"] = db.Box(v.center().x - 2000, 0, v.center().x + 2000, 1000)
    p = ports["vneg"]
    box(cell, "m2", p.left, 0, p.right, 1500)

    p = ports["vdd"]
    box(cell, "m2", p.left, 0, p.right, xm13["s"].top)
    vias(cell, db.Box(p.left, lv.bottom, p.right, lv.bottom + 500), "m1", "m2")

    p = ports["vss"]
    box(cell, "m2", p.left, 0, p.right, 6500)
    strap = box(cell, "m2", p.left, 2500, outer.right, 6500)
    n_ring = iso_taps[0]
    vias(cell, db.Box(n_ring.left + 600, n_ring.bottom, n_ring.right - 600, n_ring.top), "m1", "m2")
    for m in (xm1, xm2):
        s = m["s"]
        box(cell, "m2", s.left, strap.top, s.right, s.bottom)
        vias(cell, db.Box(s.left, nf.bottom, s.right, nf.bottom + 500), "m1", "m2")

    # control ports climb in m4 and jog in m3 to their gates
    for k, (name, m) in enumerate((("ctl", xm6), ("test_open", xm5), ("en", xm10))):
        p = ports[name]
        x, y = p.center().x, 3000 + k * 1000
        box(cell, "m2", p.left, 0, p.right, 2000)
        stack(cell, x, 1750, "m2", "m4")
        vwire(cell, "m4", x, 1750, y)
        stack(cell, x, y, "m3", "m4")
        gx, gy = centre(m["gs"])
        hwire(cell, "m3", x, gx, y)
        stack(cell, gx, y, "m3", "m4")
        vwire(cell, "m4", gx, y, gy)

    # channel above the devices
    ych = outer.top + 1500
    pins = {
        "bias_p": [xm13["gs"], xm9["gs"], xm3["gs"], bus_pin(cell, xm2["d"], "up")],
        "hold_source": [bus_pin(cell, xm9["d"], "up"), bus_pin(cell, xm10["s"], "right", reach=1800)],
        "bias_n": [xm1["gs"]],
        "gate": [bus_pin(cell, xm6["d"], "up"), xm7["gs"], bus_pin(cell, xm11["d"], "up")],
        "hold": [bus_pin(cell, xm10["d"], "up"), xm11["gs"], xm12["gs"]],
        "replica": [xm8["gs"]],
        "vneg": [stack(cell, xm12["box"].right + 1500, well.top - 250)],
    }

    # resistors above the channel
    yt = ych + len(pins) * PITCH + 1000
    xr1 = res(cell, 2500, yt, 0.69, 550, 8, 1100)
    xr2 = res(cell, xr1["box"].right + 2000, yt, 0.69, 240, 4, 1100)
    xr4 = res(cell, xr2["box"].right + 2000, yt, 0.35, 3300, 48, 700)
    pins["bias_n"].append(head_pin(cell, xr1["b"]))
    pins["gate"].append(head_pin(cell, xr2["a"]))
    pins["replica"].append(head_pin(cell, xr2["b"]))
    pins["hold"].append(res_pin(cell, xr4["a"], "left"))
    pins["vneg"].append(res_pin(cell, xr4["b"], "right"))
    channel(cell, ych, pins)

    # vdd to xr1
    a = xr1["a"]
    box(cell, "m1", a.left, lv.top - 500, a.right, a.bottom)

    bound = cell.bbox()
    assert bound.left >= 1500 and bound.bottom >= 0
    return outlined(cell, db.Box(0, 0, bound.right + 1500, bound.top + 1500), ports, labels)


if __name__ == "__main__":
    write_alone(draw, "shunt")
