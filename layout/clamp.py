import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import box, outlined, grow, hvi, isolated_pwell, mim, nwell, res, ring, vias, write_alone  # noqa: E402
from shunt import bus_pin, centre, channel, head_pin, hwire, res_pin, stack, transistor, vwire  # noqa: E402


def draw(layout, labels=False):
    cell = layout.create_cell("clamp")
    yd = 9000

    # lv pfets, body vdd
    xm10 = transistor(cell, 3500, yd, "p", 10, 10)
    xm5 = transistor(cell, 15300, yd, "p", 2, 1)
    xm14 = transistor(cell, 18020, yd, "p", 1, 1.25)
    xm6 = transistor(cell, 20990, yd, "p", 2, 1)
    lv = db.Box(2000, yd - 1500, xm6["box"].right + 1200, xm10["box"].top + 1000)
    ring(cell, lv, 500, "n")
    nwell(cell, grow(lv, 180))

    # xm10 drain to its source
    d, s = xm10["d"], xm10["s"]
    box(cell, "m2", d.right - 320, s.bottom, d.right, d.top)
    box(cell, "m2", s.left, s.bottom, d.right, s.top)

    # sources to the tap ring
    for m in (xm10, xm5, xm14, xm6):
        s = m["s"]
        box(cell, "m2", s.left, lv.bottom, s.right, s.bottom)
        vias(cell, db.Box(s.left, lv.bottom, s.right, lv.bottom + 500), "m1", "m2")
    box(cell, "m2", xm5["gs"].left, xm5["d"].bottom, xm5["d"].right, xm5["d"].top)

    # hv pfets, body vdd
    x2 = lv.right + 3000
    xm7 = transistor(cell, x2 + 2500, yd, "p5", 4, 1, gate="left")
    xm12 = transistor(cell, xm7["box"].right + 1500, yd, "p5", 1, 0.5)
    xm15 = transistor(cell, xm12["box"].right + 1500, yd, "p5", 1, 1)
    hv = db.Box(x2, yd - 1500, xm15["box"].right + 3500, xm7["box"].top + 1000)
    ring(cell, hv, 500, "n", True)

    # the 5 V ring taps need 0.33 um of nwell around them (diff/tap.19), not the 0.18 of lv taps
    nwell(cell, grow(hv, 330))
    hvi(cell, grow(hv, 330))
    box(cell, "m1", lv.right - 500, lv.bottom, hv.left + 500, lv.bottom + 500)
    s = xm12["s"]
    box(cell, "m2", s.left, hv.bottom, s.right, s.bottom)
    vias(cell, db.Box(s.left, hv.bottom, s.right, hv.bottom + 500), "m1", "m2")

    # source from xm6 to xm7, whose upper bus is its source
    d6, d7 = xm6["d"], xm7["d"]
    step = lv.right + 1500
    box(cell, "m2", d6.left, d6.bottom, step + 200, d6.top)
    box(cell, "m2", step - 200, d6.bottom, step + 200, d7.top)
    box(cell, "m2", step - 200, d7.bottom, d7.right, d7.top)

    # nfets, body vss
    x3 = hv.right + 3000
    xm3 = transistor(cell, x3 + 2000, yd, "n", 20, 2, 2)
    xm4 = transistor(cell, xm3["box"].right + 1500, yd, "n", 20, 2, 2)
    nf = db.Box(x3, yd - 1500, xm4["box"].right + 1500, xm3["box"].top + 1000)
    ring(cell, nf, 500, "p")
    box(cell, "m2", xm3["gs"].left, xm3["d"].bottom, xm4["gs"].right, xm3["d"].top)

    # isolated p-well at vneg: main clamp below, soft clamp above
    # xm11's lower bus is its drain at vss and its upper bus its source, since lvs swaps the two freely
    x4, y4 = nf.right + 20000, 4580
    y11 = y4 + 2300
    xm11 = transistor(cell, x4 + 3400, y11, "n5", 240, 0.5, 8)
    y8 = xm11["diff"].top + 5930
    xm8 = transistor(cell, x4 + 2600, y8, "n5", 240, 0.5, 8, gate="left")
    ya = xm8["diff"].top + 6300
    xm9 = transistor(cell, x4 + 5000, ya, "n5", 4, 0.5)
    xm16 = transistor(cell, xm9["box"].right + 1500, ya, "n5", 1, 2)
    xm17 = transistor(cell, xm16["box"].right + 1500, ya, "n5", 4, 0.5)
    xm18 = transistor(cell, xm17["box"].right + 2200, ya, "n5", 4, 0.5)
    yb = ya + 7000
    xm19 = transistor(cell, x4 + 4200, yb, "n5", 1, 20)
    inner = db.Box(x4, y4, max(m["box"].right for m in (xm11, xm8, xm18, xm19)) + 2100, xm19["d"].top + 2100)
    iso_taps, _ = isolated_pwell(cell, inner)
    well = grow(inner, -600)
    ring(cell, well, 500, "p", True)

    # hvi covers the whole well and its nwell ring, because the 5 V p-taps sit 0.6 um from that ring,
    # closer than the 0.825 um that an lv nwell needs (hvi.5)
    outer = grow(inner, 1430)
    hvi(cell, outer)

    # small devices: diodes, sources to the ring
    for m in (xm9, xm16):
        box(cell, "m2", m["gs"].left, m["d"].bottom, m["d"].right, m["d"].top)
    for first, last in ((xm9, xm18), (xm19, xm19)):
        s = first["s"]
        box(cell, "m2", well.left, s.bottom, last["s"].right, s.top)
        vias(cell, db.Box(well.left, s.bottom, well.left + 500, s.top), "m1", "m2")

    # soft clamp resistors left of the well
    body = 5730 + 6730
    xr = outer.left - 2000 - 460 - body
    xr45 = res(cell, xr, xm8["diff"].top + 1120, 5.73, 3.6, 2)
    soft = box(cell, "m2", xr45["b"].left, xm8["d"].top, xm8["d"].right, xm8["d"].top + 4000)
    vias(cell, db.Box(xr45["b"].left, soft.bottom, xr45["b"].right, xr45["b"].top), "m1", "m2")
    a = xr45["a"]
    box(cell, "m2", a.left, 2500, a.right, a.top)
    vias(cell, a, "m1", "m2")

    # vneg between the clamps, out to the capacitors and the port
    xc = outer.right + 2000
    d = xm11["d"]
    middle = box(cell, "m2", d.left, d.top, xc + 6000, d.top + 4000)
    vias(cell, db.Box(well.right - 500, middle.bottom, well.right, middle.top), "m1", "m2")
    xc1 = mim(cell, xc + 200, 8000, 22, 22)
    xc2 = mim(cell, xc + 200, 8000 + 22000 + 3000, 16, 16)
    vneg_strap = box(cell, "m2", xc, 1500, xc + 6000, max(xc2["bot"].top, middle.top))

    # ports and the vss strap
    ports = {
        "vdd": db.Box(7000, 0, 11000, 1000),
        "vss": db.Box(14000, 0, 18000, 1000),
        "en": db.Box(21000, 0, 22000, 1000),
        "vneg": db.Box(xc + 1000, 0, xc + 5000, 1000),
    }
    p = ports["vneg"]
    box(cell, "m2", p.left, 0, p.right, vneg_strap.bottom)

    p = ports["vdd"]
    box(cell, "m2", p.left, 0, p.right, xm10["s"].top)
    vias(cell, db.Box(p.left, lv.bottom, p.right, lv.bottom + 500), "m1", "m2")

    p = ports["vss"]
    box(cell, "m2", p.left, 0, p.right, 6500)
    strap = box(cell, "m2", p.left, 2500, outer.right, 6500)
    n_ring = iso_taps[0]
    vias(cell, db.Box(n_ring.left + 600, n_ring.bottom, n_ring.right - 600, n_ring.top), "m1", "m2")
    for m in (xm3, xm4):
        s = m["s"]
        box(cell, "m2", s.left, strap.top, s.right, s.bottom)
        vias(cell, db.Box(s.left, nf.bottom, s.right, nf.bottom + 500), "m1", "m2")

    # en climbs in m4 and jogs in m3 to both gates
    p = ports["en"]
    x, y = p.center().x, 3000
    box(cell, "m2", p.left, 0, p.right, 2000)
    stack(cell, x, 1750, "m2", "m4")
    vwire(cell, "m4", x, 1750, y)
    stack(cell, x, y, "m3", "m4")
    gates = [centre(m["gs"]) for m in (xm7, xm12)]
    hwire(cell, "m3", x, max(gx for gx, _ in gates), y)
    for gx, gy in gates:
        stack(cell, gx, y, "m3", "m4")
        vwire(cell, "m4", gx, y, gy)

    # channel above the devices
    ych = outer.top + 1500
    n_top = iso_taps[1]
    pins = {
        "bias_p": [xm10["gs"], xm5["gs"], xm14["gs"], xm6["gs"], bus_pin(cell, xm4["d"], "up")],
        "release_source": [bus_pin(cell, xm14["d"], "up"), bus_pin(cell, xm15["s"], "right", reach=1800)],
        "bias_n": [xm3["gs"]],
        "gate": [bus_pin(cell, xm7["s"], "down"), xm8["gs"], bus_pin(cell, xm17["d"], "up"), xm19["gs"],
                 xc1["top"]],
        "main_gate": [xm11["gs"], bus_pin(cell, xm18["d"], "up"), xc2["top"]],
        "replica": [xm9["gs"]],
        "release": [bus_pin(cell, xm15["d"], "up"), xm16["gs"], xm17["gs"], xm18["gs"],
                    bus_pin(cell, xm19["d"], "up")],
        "en_bar": [bus_pin(cell, xm12["d"], "up"), xm15["gs"]],
        "vneg": [],
        "vss": [stack(cell, n_top.right - 1500, n_top.center().y)],
    }

    # resistors above the channel
    yt = ych + len(pins) * 1000 + 1000
    xr1 = res(cell, 2500, yt, 0.69, 550, 14, 1100)
    xr7 = res(cell, xr1["box"].right + 2000, yt, 0.35, 1100, 28, 700)
    xr2 = res(cell, xr7["box"].right + 2000, yt, 0.69, 240, 6, 1100)
    xr3 = res(cell, xr2["box"].right + 2000, yt, 0.35, 1100, 28, 700)
    xr6 = res(cell, xr3["box"].right + 2000, yt, 0.35, 1100, 28, 700)
    pins["bias_n"].append(head_pin(cell, xr1["b"]))
    pins["en_bar"].append(res_pin(cell, xr7["a"], "left"))
    pins["vss"].append(res_pin(cell, xr7["b"], "right"))
    pins["gate"].append(head_pin(cell, xr2["a"]))
    pins["replica"].append(head_pin(cell, xr2["b"]))
    pins["replica"].append(res_pin(cell, xr3["a"], "left"))
    pins["gate"].append(res_pin(cell, xr6["a"], "left"))
    pins["main_gate"].append(res_pin(cell, xr6["b"], "right"))

    # vneg drops into the well top clear of every other pin
    taken = [centre(pin)[0] for group in pins.values() for pin in group]
    x = next(x for x in range(well.right - 1500, well.left, -500) if all(abs(x - t) > 1500 for t in taken))
    pins["vneg"] += [res_pin(cell, xr3["b"], "right"), stack(cell, x, well.top - 250)]
    channel(cell, ych, pins)

    # vdd to xr1
    a = xr1["a"]
    box(cell, "m1", a.left, lv.top - 500, a.right, a.bottom)

    bound = cell.bbox()
    assert bound.left >= 1500 and bound.bottom >= 0
    return outlined(cell, db.Box(0, 0, bound.right + 1500, bound.top + 1500), ports, labels)


if __name__ == "__main__":
    write_alone(draw, "clamp")
