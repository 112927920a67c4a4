"""Drawing functions for the regulation core: MOSFET, poly resistor, MIM capacitor, tap, via stack.

Coordinates are integer nanometres. Every function draws into a klayout.db cell and returns the
rectangles (db.Box) that the caller wires to. Sizes follow the kit's periphery rules with some margin.
"""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

METALS = ["li", "m1", "m2", "m3", "m4"]
# cut between METALS[i] and METALS[i+1]: layer, size, space, lower enclosure, upper enclosure
CUTS = [("mcon", 170, 190, 0, 60), ("via", 150, 170, 85, 85), ("via2", 200, 200, 85, 65),
        ("via3", 200, 200, 90, 65)]
MIN_WIDTH = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300}


def um(x, grid=10):
    return int(round(x * 1000 / grid)) * grid


def box(cell, layer, x0, y0, x1, y1):
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), f"{layer} off the 5 nm grid"
    b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(b)
    return b


def grow(b, d, dy=None):
    return db.Box(b.left - d, b.bottom - (d if dy is None else dy), b.right + d, b.top + (d if dy is None else dy))


def array(cell, layer, area, size, space):
    """cuts of one size, as many as fit in area, centred"""
    nx = max(1, (area.width() + space) // (size + space))
    ny = max(1, (area.height() + space) // (size + space))
    x0 = area.left + (area.width() - (nx * size + (nx - 1) * space)) // 2
    y0 = area.bottom + (area.height() - (ny * size + (ny - 1) * space)) // 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * (size + space), y0 + j * (size + space),
                x0 + i * (size + space) + size, y0 + j * (size + space) + size)


def vias(cell, b, lower, upper):
    """metal on every layer from lower to upper over b, joined by cut arrays"""
    i0, i1 = METALS.index(lower), METALS.index(upper)
    for k in range(i0, i1 + 1):
        box(cell, METALS[k], b.left, b.bottom, b.right, b.top)
    for k in range(i0, i1):
        layer, size, space, lo, hi = CUTS[k]
        e = max(lo, hi)
        area = grow(b, -e)
        assert area.width() >= size and area.height() >= size, f"{layer} does not fit in {b}"
        array(cell, layer, area, size, space)
    return b


def wire(cell, layer, x0, y0, x1, y1, width):
    """straight wire of a width, from centre point to centre point"""
    h = width // 2
    if y0 == y1:
        return box(cell, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + width - h)
    assert x0 == x1, "wires run straight"
    return box(cell, layer, x0 - h, min(y0, y1) - h, x0 + width - h, max(y0, y1) + h)


def label(cell, layer, b, text):
    """port label on metal, with a pin shape over the drawing"""
    ly = cell.layout()
    cell.shapes(ly.layer(*PINS[layer])).insert(b)
    cell.shapes(ly.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(b.center().x, b.center().y)))


def tap(cell, b, kind, hv=False):
    """substrate or well tap over b, with its implant; returns the m1 over it"""
    box(cell, "tap", b.left, b.bottom, b.right, b.top)
    i = grow(b, 125)
    box(cell, "psdm" if kind == "p" else "nsdm", i.left, i.bottom, i.right, i.top)
    if hv:
        h = grow(b, 185)
        box(cell, "hvi", h.left, h.bottom, h.right, h.top)
    array(cell, "licon", grow(b, -120), 170, 170)
    box(cell, "li", b.left, b.bottom, b.right, b.top)
    m = grow(b, -60)
    array(cell, "mcon", m, 170, 190)
    return box(cell, "m1", b.left, b.bottom, b.right, b.top)


def ring(cell, outer, width, kind, hv=False):
    """guard ring of taps inside outer; returns the four m1 sides"""
    o = outer
    sides = [db.Box(o.left, o.bottom, o.right, o.bottom + width),
             db.Box(o.left, o.top - width, o.right, o.top),
             db.Box(o.left, o.bottom + width, o.left + width, o.top - width),
             db.Box(o.right - width, o.bottom + width, o.right, o.top - width)]
    return [tap(cell, s, kind, hv) for s in sides]


def mos(cell, x, y, kind, w, l, nf=1):
    """MOSFET of nf vertical gates on one diffusion at (x, y), w and l in um.

    kind is n, p, n5 or p5 (the g5v0d10v5 devices). The gates join in a poly bar above the
    diffusion, strapped in li and brought to an m1 pad at the left; sources (even columns) reach
    an m2 bus below, drains (odd columns) an m2 bus above. Wells are the caller's, except that
    p and p5 get their own nwell and the 5 V devices their own hvi.
    """
    wf, L = um(w / nf), um(l)
    hv = kind in ("n5", "p5")
    C, G, E = 170, 80, 60
    sd_in, sd_end = C + 2 * G, E + C + G
    width = 2 * sd_end + nf * L + (nf - 1) * sd_in
    d = box(cell, "diff", x, y, x + width, y + wf)
    imp = grow(d, 125)
    box(cell, "nsdm" if kind[0] == "n" else "psdm", imp.left, imp.bottom, imp.right, imp.top)
    if hv:
        h = grow(d, 185)
        box(cell, "hvi", h.left, h.bottom, h.right, h.top)
        if kind == "n5":
            box(cell, "hvntm", h.left, h.bottom, h.right, h.top)

    gates = [x + sd_end + i * (L + sd_in) for i in range(nf)]
    centres = [x + E + C // 2] + [g + L + G + C // 2 for g in gates]

    # gate bar above the diffusion, strapped in li
    gap, bar_h = 170, 330
    by0 = y + wf + gap
    bx0 = min(gates[0], gates[0] + L // 2 - 165)
    bx1 = max(gates[-1] + L, gates[-1] + L // 2 + 165)
    for g in gates:
        box(cell, "poly", g, y - 130, g + L, by0)
    box(cell, "poly", bx0, by0, bx1, by0 + bar_h)
    lic = db.Box(bx0 + 80, by0 + 80, bx1 - 80, by0 + 250)
    n = max(1, (lic.width() + 170) // 340)
    lx0 = lic.left + (lic.width() - (n * 170 + (n - 1) * 170)) // 2
    for i in range(n):
        box(cell, "licon", lx0 + i * 340, lic.bottom, lx0 + i * 340 + 170, lic.top)
    npc = grow(db.Box(lx0, lic.bottom, lx0 + n * 340 - 170, lic.top), 100)
    box(cell, "npc", npc.left, npc.bottom, npc.right, npc.top)
    pad = db.Box(x - 500, by0, x - 130, by0 + bar_h)
    box(cell, "li", pad.left, by0 + 80, lx0 + n * 340 - 170 + 80, by0 + 250)
    box(cell, "li", pad.left, pad.bottom, pad.right, pad.top)
    array(cell, "mcon", grow(pad, -60), 170, 190)
    gpad = box(cell, "m1", pad.left, pad.bottom, pad.right, pad.top)

    # source and drain columns
    dbus_y0 = by0 + bar_h + 250
    sbus_y1 = y - 130 - 250
    bus_h = 400
    nl = max(1, (wf - 130 + 170) // 340)
    ly0 = y + (wf - (nl * 170 + (nl - 1) * 170)) // 2
    nm = max(1, (wf - 120 + 190) // 360)
    my0 = y + (wf - (nm * 170 + (nm - 1) * 190)) // 2
    for j, c in enumerate(centres):
        for i in range(nl):
            box(cell, "licon", c - 85, ly0 + i * 340, c + 85, ly0 + i * 340 + 170)
        box(cell, "li", c - 85, min(y, ly0 - 80), c + 85, max(y + wf, ly0 + nl * 340 - 170 + 80))
        for i in range(nm):
            box(cell, "mcon", c - 85, my0 + i * 360, c + 85, my0 + i * 360 + 170)
        if j % 2 == 0:
            box(cell, "m1", c - 115, sbus_y1, c + 115, y + wf)
            land = box(cell, "m1", c - 160, sbus_y1 - bus_h, c + 160, sbus_y1)
        else:
            box(cell, "m1", c - 115, y, c + 115, dbus_y0)
            land = box(cell, "m1", c - 160, dbus_y0, c + 160, dbus_y0 + bus_h)
        array(cell, "via", grow(land, -85), 150, 170)
    s = box(cell, "m2", centres[0] - 160, sbus_y1 - bus_h, centres[-1 if nf % 2 == 0 else -2] + 160, sbus_y1)
    dr = box(cell, "m2", centres[1] - 160, dbus_y0, centres[-1 if nf % 2 == 1 else -2] + 160, dbus_y0 + bus_h)

    outline = db.Box(x - 500, sbus_y1 - bus_h, x + width, dbus_y0 + bus_h)
    if kind[0] == "p":
        nw = grow(d, 330 if hv else 180)
        box(cell, "nwell", nw.left, nw.bottom, nw.right, nw.top)
        if hv:
            box(cell, "hvi", nw.left, nw.bottom, nw.right, nw.top)
    return {"g": gpad, "s": s, "d": dr, "diff": d, "box": outline}


def res(cell, x, y, w, l, n=1, pitch=None):
    """res_high_po of width w and total body length l (um) as n vertical segments in series.

    Segments stand side by side at pitch; m1 joins them at alternate ends. Returns the m1 heads of
    the two ends (a at the first segment's bottom) and the outline.
    """
    W, seg = um(w), um(l / n)
    pitch = pitch or W + 1000
    head = 2160
    heads = []
    for k in range(n):
        x0 = x + k * pitch
        box(cell, "poly", x0, y, x0 + W, y + 2 * head + seg - 160)
        box(cell, "polyres", x0, y + head - 80, x0 + W, y + head - 80 + seg)
        hs = []
        for hy in (y, y + head + seg - 160):
            ns = max(1, (W - 160 + 520) // 710)
            sx0 = x0 + (W - (ns * 190 + (ns - 1) * 520)) // 2
            for i in range(ns):
                box(cell, "licon", sx0 + i * 710, hy + 80, sx0 + i * 710 + 190, hy + 2080)
            box(cell, "li", x0, hy, x0 + W, hy + head)
            m = db.Box(x0 + 40, hy + 30, x0 + W - 40, hy + head - 30)
            array(cell, "mcon", db.Box(m.left + 30, m.bottom + 60, m.right - 30, m.top - 60), 170, 190)
            hs.append(box(cell, "m1", m.left, m.bottom, m.right, m.top))
        heads.append(hs)
    top = y + 2 * head + seg - 160
    for k in range(n - 1):
        a, b = heads[k][1 - k % 2], heads[k + 1][1 - k % 2]
        box(cell, "m1", a.left, a.bottom, b.right, a.top)
    body = db.Box(x, y, x + (n - 1) * pitch + W, top)
    for layer, e in (("psdm", 110), ("npc", 95), ("rpm", 200)):
        g = grow(body, e)
        box(cell, layer, g.left, g.bottom, g.right, g.top)
    if W < 870:
        r = grow(body, 460, 200)
        box(cell, "rpm", r.left, r.bottom, r.right, r.top)
    last = heads[-1][0 if n % 2 == 0 else 1]
    return {"a": heads[0][0], "b": last, "box": grow(body, 460, 200)}


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l um with its capm corner at (x, y).

    The top plate is m4 over the capm; both plates are brought to m2 pads at the right, the bottom
    plate's through via2 under its m3, the top plate's by an m4 strap and an m3 island.
    """
    W, L = um(w), um(l)
    capm = box(cell, "capm", x, y, x + W, y + L)
    box(cell, "m3", x - 200, y - 200, x + W + 200, y + L + 200)
    array(cell, "via3", grow(capm, -300), 200, 200)
    top = box(cell, "m4", x + 195, y + 195, x + W - 195, y + L - 195)
    # bottom plate pad below, top plate pad to the right
    bpad = vias(cell, db.Box(x, y - 200 - 1200, x + 1200, y - 200), "m2", "m3")
    box(cell, "m3", bpad.left, bpad.bottom, bpad.right, y)
    tpad = db.Box(x + W + 1500, y + L - 1200, x + W + 2700, y + L)
    vias(cell, tpad, "m2", "m4")
    box(cell, "m4", top.right - 600, tpad.bottom, tpad.right, tpad.top)
    return {"top": tpad, "bot": bpad, "box": db.Box(x - 200, y - 1400, x + W + 2700, y + L + 200)}


def nwell(cell, b):
    return box(cell, "nwell", b.left, b.bottom, b.right, b.top)


def hvi(cell, b):
    return box(cell, "hvi", b.left, b.bottom, b.right, b.top)


def isolated_pwell(cell, inner, kind_width=600):
    """deep n-well whose nwell ring has its outer edge 0.4 um past the deep n-well and its inner edge
    at inner; returns the m1 of the ring's n-tap (to vss) and the usable p-well box"""
    dn = grow(inner, 1030)
    box(cell, "dnwell", dn.left, dn.bottom, dn.right, dn.top)
    outer = grow(dn, 400)
    for s in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
              db.Box(outer.left, inner.top, outer.right, outer.top),
              db.Box(outer.left, inner.bottom, inner.left, inner.top),
              db.Box(inner.right, inner.bottom, outer.right, inner.top)):
        box(cell, "nwell", s.left, s.bottom, s.right, s.top)
    mid = grow(inner, 715)
    taps = ring(cell, db.Box(mid.left - kind_width // 2, mid.bottom - kind_width // 2,
                             mid.right + kind_width // 2, mid.top + kind_width // 2), kind_width, "n")
    return taps, inner


def outlined(cell, outline, ports, labels):
    """the block's outline on the boundary layer, and its m2 ports labelled when checked alone"""
    box(cell, "boundary", outline.left, outline.bottom, outline.right, outline.top)
    if labels:
        for name, port in ports.items():
            label(cell, "m2", port, name)
    return cell, ports


def write_alone(draw, name):
    """build/gds/NAME.gds of one block with its ports labelled; the layout comes back to keep the cell alive"""
    from pathlib import Path
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout, labels=True)
    out = Path(__file__).resolve().parent.parent / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return layout, cell, ports
