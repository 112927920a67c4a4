import klayout.db as db

from devices import box, mim, mos, outlined, res, tap, um, vias, write_alone

# long-channel arrays, A and B per column from the left, dummies at both ends
COLUMN = 21600
ARRAY_X = 4000
ARRAY_ROWS = [14380, 21680, 28980]
LOADS = ["ABBA", "BAAB"]
DIVISION = "ABBA"
LOAD_UNIT, DIVISION_UNIT = 5, 2
ARRAY_SPINE = {"left": 6500, "right": 8500, "mirror": 10500, "first": 12500}
LOAD_BAR = {"left": (4300, 4700), "right": (5100, 5500)}
MIRROR_Y = 34010

# input pair
PAIR = 10000
PAIR_X = 5000
PAIR_ROWS = [46080, 59110]
PAIR_PATTERN = ["ABBA", "BAAB"]
PAIR_SPINE = {"inp": 1000, "inn": 2000, "left": 3000, "right": 4000, "source_left": 5000,
              "source_right": 6000}
PAIR_SIDE = {"A": ("inp", "left", "source_left"), "B": ("inn", "right", "source_right")}
BAR_Y = {net: 40400 + 700 * i for i, net in enumerate(
    ["inp", "inn", "left", "right", "source_left", "source_right", "tail"])}

# bias and clamp rows, tracks below the capacitor
BETA_TOP = 43040
ALPHA_TOP = 50270
GAMMA_Y = 54000
BLEED_BARS = {"left": 56500, "right": 58000}
TRACK = {"pull": 57950, "first": 58650, "sense": 59350, "zero": 60450}
CORRIDOR = {"first": 71000, "zero": 71850, "sense": 72550, "bias_n": 73250}
CAPACITOR = (75200, 62750)
RESISTOR_Y = 73300
LINE = {"bias_n": (70900, 71300), "vss": (71600, 72000), "sense": (71600, 72000), "vdd": (72300, 72700),
        "first": (72300, 72700)}

# side spines
VDD_LEFT, VSS_LEFT, TAIL_LEFT = 1000, 2100, 3200
VSS_RIGHT, VDD_RIGHT = 133200, 134200
SIDE = 500
SPINE = 400


def column(c):
    return ARRAY_X + c * COLUMN


def place(cell, x, y, kind, w, l, nf=1):
    m = mos(cell, x, y, kind, w, l, nf)
    top = y + um(w / nf)
    m.update(x=x, top=top, gate=(top + 135, top + 535))
    return m


def gate_via(cell, m):
    vias(cell, db.Box(m["x"] - 500, m["gate"][0], m["x"] - 130, m["gate"][1]), "m1", "m2")


def stub(cell, m, x1):
    """gate pad to an m2 stub at gate level reaching x1"""
    gate_via(cell, m)
    return box(cell, "m2", m["x"] - 500, m["gate"][0], x1, m["gate"][1])


def extend(cell, bus, x0, x1=None):
    return box(cell, "m2", min(x0, bus.left), bus.bottom, max(x1 or bus.right, bus.right), bus.top)


def strap(cell, m, y0, y1):
    return box(cell, "m2", m["x"] - 500, y0, m["x"] - 130, y1)


def diode(cell, m):
    """drain bus brought back over the gate pad and strapped to it"""
    gate_via(cell, m)
    drain = extend(cell, m["d"], m["x"] - 500)
    strap(cell, m, m["gate"][0], drain.top)
    return drain


def dummy(cell, m):
    extend(cell, m["s"], m["x"] - 500)
    extend(cell, m["d"], m["x"] - 500)
    gate_via(cell, m)


def drop(cell, x, y0, y1, width=SPINE):
    return box(cell, "m3", x, min(y0, y1), x + width, max(y0, y1))


def land(cell, x, level, width=SPINE):
    """via2 from an m2 line (y0, y1) to an m3 spine at x"""
    return vias(cell, db.Box(x, level[0], x + width, level[1]), "m2", "m3")


def span(b):
    return (b.bottom, b.top)


def tie(cell, x, t):
    """m2 strap at x onto the m1 of tap t"""
    vias(cell, db.Box(x - 500, t.bottom, x - 130, t.top), "m1", "m2")


def resistor_drop(cell, head, level):
    """m1 from a resistor head down to an m2 line, widened for the via"""
    xc = head.center().x
    box(cell, "m1", head.left, level[0], head.right, head.bottom)
    vias(cell, db.Box(xc - 200, level[0], xc + 200, level[1]), "m1", "m2")
    return xc


class Spines:
    """vertical m3 spines that grow to cover every line they land on"""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {}

    def land(self, x, level):
        land(self.cell, x, level)
        low, high = self.reach.get(x, level)
        self.reach[x] = (min(low, level[0]), max(high, level[1]))

    def draw(self):
        for x, (low, high) in self.reach.items():
            drop(self.cell, x, low, high)


class Bars:
    """horizontal m2 bars below the input pair, one a net, as long as their landings"""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {}

    def cover(self, net, x0, x1):
        low, high = self.reach.get(net, (x0, x1))
        self.reach[net] = (min(low, x0), max(high, x1))

    def land(self, net, x, width=SPINE):
        self.cover(net, x, x + width)
        land(self.cell, x, self.level(net), width)

    def level(self, net):
        return (BAR_Y[net], BAR_Y[net] + 400)

    def draw(self):
        for net, (low, high) in self.reach.items():
            box(self.cell, "m2", low, BAR_Y[net], high, BAR_Y[net] + 400)


def loads(cell, spines):
    """XM7 and XM8 in two rows, XM9 and XM10 above them, sources on continuous vss lines"""
    low = tap(cell, db.Box(column(0) - 500, ARRAY_ROWS[0] - 1580, column(5) + 20640, ARRAY_ROWS[0] - 1080), "p")
    high = tap(cell, db.Box(column(0) - 500, 32430, column(5) + 20640, 32930), "p")
    for r, y in enumerate(ARRAY_ROWS):
        w = LOAD_UNIT if r < len(LOADS) else DIVISION_UNIT
        units = [place(cell, column(c), y, "n", w, 20) for c in range(6)]
        source = box(cell, "m2", VSS_LEFT, units[0]["s"].bottom, VSS_RIGHT + SIDE, units[0]["s"].top)
        land(cell, VSS_LEFT, span(source), SIDE)
        land(cell, VSS_RIGHT, span(source), SIDE)
        dummy(cell, units[0])
        dummy(cell, units[5])
        for c in range(1, 5):
            m, x = units[c], column(c)
            if r < len(LOADS):
                net = "left" if LOADS[r][c - 1] == "A" else "right"
                spines.land(x + ARRAY_SPINE[net], span(diode(cell, m)))
                continue
            side = DIVISION[c - 1]
            net = "left" if side == "A" else "right"
            spines.land(x + ARRAY_SPINE[net], span(stub(cell, m, x + ARRAY_SPINE[net] + SPINE)))
            if side == "A":
                spines.land(x + ARRAY_SPINE["mirror"], span(extend(cell, m["d"], x + ARRAY_SPINE["mirror"])))
            elif c == 2:
                first = box(cell, "m2", x + ARRAY_SPINE["first"] - 500, m["d"].bottom, column(3) + 20635, m["d"].top)
                spines.land(x + ARRAY_SPINE["first"], span(first))

    # dummy columns tie every row to both substrate taps
    for c in (0, 5):
        strap(cell, {"x": column(c)}, low.bottom, high.top)
        tie(cell, column(c), low)
        tie(cell, column(c), high)

    for net in ("left", "right"):
        x0, x1 = column(1) + ARRAY_SPINE[net], column(4) + ARRAY_SPINE[net] + SPINE
        box(cell, "m2", x0, LOAD_BAR[net][0], x1, LOAD_BAR[net][1])
        for c in range(1, 5):
            spines.land(column(c) + ARRAY_SPINE[net], LOAD_BAR[net])


def mirror(cell, spines):
    """XM11 and XM12 with dummies, in an nwell on vdd"""
    box(cell, "nwell", column(0) - 500, MIRROR_Y - 300, column(5) + 21120, 40140)
    well_tap = tap(cell, db.Box(column(0) - 300, 39460, column(5) + 20900, 39960), "n")
    units = [place(cell, column(c), MIRROR_Y, "p", 4, 20) for c in range(6)]
    vdd = box(cell, "m2", VDD_LEFT, units[0]["s"].bottom, VDD_RIGHT + SIDE, units[0]["s"].top)
    land(cell, VDD_LEFT, span(vdd), SIDE)
    land(cell, VDD_RIGHT, span(vdd), SIDE)
    for c in (0, 5):
        dummy(cell, units[c])
        strap(cell, units[c], vdd.bottom, well_tap.top)
        tie(cell, column(c), well_tap)

    gates = box(cell, "m2", column(1) - 500, units[1]["gate"][0], column(4) + ARRAY_SPINE["mirror"] + SPINE,
                units[1]["gate"][1])
    for c in range(1, 5):
        if DIVISION[c - 1] == "A":
            diode(cell, units[c])
            spines.land(column(c) + ARRAY_SPINE["mirror"], span(gates))
        else:
            gate_via(cell, units[c])
    first = box(cell, "m2", column(2) + ARRAY_SPINE["first"] - 500, units[2]["d"].bottom, column(3) + 20635,
                units[2]["d"].top)
    spines.land(column(2) + ARRAY_SPINE["first"], span(first))
    return vdd, first


def pair(cell, bars):
    """XM5 (A) and XM6 (B) as a common centroid in an nwell on tail, dummies at the row ends"""
    box(cell, "nwell", PAIR_X - 500, PAIR_ROWS[0] - 500, PAIR_X + 5 * PAIR + 5135, 70440)

    # the tap runs between the rows, since p-diff must lie within 15 um of an n-tap (LU.3)
    well_tap = tap(cell, db.Box(PAIR_X - 300, 57530, PAIR_X + 5 * PAIR + 4940, 58030), "n")
    box(cell, "m1", TAIL_LEFT, well_tap.bottom, well_tap.left, well_tap.top)
    vias(cell, db.Box(TAIL_LEFT, well_tap.bottom, TAIL_LEFT + SIDE, well_tap.top), "m1", "m3")
    drop(cell, TAIL_LEFT, BAR_Y["tail"], well_tap.top, SIDE)
    bars.land("tail", TAIL_LEFT, SIDE)
    for r, y in enumerate(PAIR_ROWS):
        for k in range(6):
            x = PAIR_X + k * PAIR
            m = place(cell, x, y, "p", 10, 4)
            if k in (0, 5):
                dummy(cell, m)
                dummy_top = m["d"].top
                continue
            gate_net, drain_net, source_net = PAIR_SIDE[PAIR_PATTERN[r][k - 1]]
            gate = stub(cell, m, x + PAIR_SPINE[gate_net] + SPINE)
            drain = extend(cell, m["d"], x + PAIR_SPINE[drain_net], x + PAIR_SPINE[drain_net] + SPINE)
            source = extend(cell, m["s"], x, x + PAIR_SPINE[source_net] + SPINE)
            for net, line in ((gate_net, gate), (drain_net, drain), (source_net, source)):
                x_spine = x + PAIR_SPINE[net]
                land(cell, x_spine, span(line))
                drop(cell, x_spine, BAR_Y[net], line.top)
                bars.land(net, x_spine)
    for k in (0, 5):
        x = PAIR_X + k * PAIR
        strap(cell, {"x": x}, PAIR_ROWS[0] - 780, dummy_top)
        tie(cell, x, well_tap)

    # degeneration resistors beside the pair, one pitch apart
    left = res(cell, 66000, 45600, 0.35, 43, 4, 600)
    right = res(cell, 69000, 45600, 0.35, 43, 4, 600)
    for head, net in ((left["a"], "tail"), (left["b"], "source_left"), (right["a"], "source_right"),
                      (right["b"], "tail")):
        xc = resistor_drop(cell, head, bars.level(net))
        bars.cover(net, xc - 200, xc + 200)


def draw(layout, labels=False):
    cell = layout.create_cell("ota")
    spines = Spines(cell)
    bars = Bars(cell)

    # nmos array and mirror pfets
    loads(cell, spines)
    vdd_mirror, first_mirror = mirror(cell, spines)

    # left and right rise in the first column to the pair bars
    for net in ("left", "right"):
        x = column(1) + ARRAY_SPINE[net]
        spines.land(x, bars.level(net))
        bars.cover(net, x, x + SPINE)
    spines.draw()

    # input trunks from the ports
    for net, x in (("inp", 15200), ("inn", 22000)):
        drop(cell, x, 2000, BAR_Y[net] + 400)
        bars.land(net, x)

    pair(cell, bars)

    # pfet row in the mirror nwell, tops aligned
    beta = {}
    for name, x, w, l in (("XM17", 76000, 2, 4), ("XM4", 82020, 2, 4), ("XM3", 88040, 2, 4),
                          ("XM14", 94060, 2, 4), ("XM20", 100080, 1, 20)):
        beta[name] = place(cell, x, BETA_TOP - um(w), "p", w, l)
    box(cell, "nwell", 75500, 40140, 121200, BETA_TOP + 300)
    vdd_beta = box(cell, "m2", 75500, beta["XM17"]["s"].bottom, VDD_RIGHT + SIDE, beta["XM17"]["s"].top)
    land(cell, VDD_RIGHT, span(vdd_beta), SIDE)
    s = beta["XM20"]["s"]
    box(cell, "m2", s.left, vdd_beta.top, s.left + 320, s.bottom)
    bias_p = box(cell, "m2", 75500, beta["XM17"]["gate"][0], beta["XM14"]["x"] - 130, beta["XM17"]["gate"][1])
    for name in ("XM17", "XM4", "XM14"):
        gate_via(cell, beta[name])
    diode(cell, beta["XM3"])
    pull_beta = extend(cell, beta["XM14"]["d"], 96900)
    zero_beta = extend(cell, beta["XM20"]["d"], 103000)
    sense_beta = stub(cell, beta["XM20"], 101500)

    # tail from XM4 and XM17 along to its bar
    tail = box(cell, "m2", 72900, beta["XM17"]["d"].bottom, beta["XM4"]["d"].right, beta["XM17"]["d"].top)
    box(cell, "m2", 72900, tail.bottom, 73300, BAR_Y["tail"] + 400)
    bars.cover("tail", 72900, 73300)
    for net, west in BLEED_BARS.items():
        bars.cover(net, west, west + SPINE)
    bars.draw()

    # nfet row above, tops aligned, substrate tap on two sides
    alpha = {}
    for name, x, w, l, nf in (("XM2", 76000, 10, 2, 2), ("XM1", 82350, 10, 2, 2), ("XM16", 88700, 1, 20, 1),
                              ("XM13", 110720, 2, 4, 1)):
        alpha[name] = place(cell, x, ALPHA_TOP - um(w / nf), "n", w, l, nf)
    vss_alpha = box(cell, "m2", 74400, alpha["XM2"]["s"].bottom, VSS_RIGHT + SIDE, alpha["XM2"]["s"].top)
    land(cell, VSS_RIGHT, span(vss_alpha), SIDE)
    for name in ("XM16", "XM13"):
        s = alpha[name]["s"]
        box(cell, "m2", s.left, vss_alpha.top, s.left + 320, s.bottom)
    tap(cell, db.Box(74400, 51720, 115500, 52220), "p")
    tap(cell, db.Box(74400, vss_alpha.bottom, 74900, 51720), "p")
    vias(cell, db.Box(74400, vss_alpha.bottom, 74900, vss_alpha.top), "m1", "m2")
    bias_n = box(cell, "m2", CORRIDOR["bias_n"], alpha["XM2"]["gate"][0], alpha["XM16"]["x"] - 130,
                 alpha["XM2"]["gate"][1])
    for name in ("XM2", "XM16"):
        gate_via(cell, alpha[name])
    diode(cell, alpha["XM1"])
    out_alpha = box(cell, "m2", alpha["XM16"]["d"].left, alpha["XM16"]["d"].bottom, alpha["XM13"]["d"].right,
                    alpha["XM16"]["d"].top)
    first_alpha = stub(cell, alpha["XM13"], 111700)

    # bias_p from XM2 down to the pfet gates
    x = alpha["XM2"]["d"].left
    land(cell, x, span(alpha["XM2"]["d"]))
    land(cell, x, span(bias_p))
    drop(cell, x, bias_p.bottom, alpha["XM2"]["d"].top)

    # bleeds in a pfet row of their own above the nfets, drains over m4 to the pair's bars
    gamma = {name: place(cell, x, GAMMA_Y, "p", 1, 8) for name, x in (("XM21", 82000), ("XM22", 92000))}
    box(cell, "nwell", 80320, 53040, 101980, 56330)
    vdd_gamma = box(cell, "m2", 80500, gamma["XM21"]["s"].bottom, 101800, gamma["XM21"]["s"].top)
    for x0 in (80500, 101300):
        well_tap = tap(cell, db.Box(x0, vdd_gamma.bottom, x0 + 500, 56150), "n")
        vias(cell, db.Box(well_tap.left, vdd_gamma.bottom, well_tap.right, vdd_gamma.top), "m1", "m2")
    for line in (vdd_beta, vdd_gamma):
        land(cell, 80600, span(line))
    drop(cell, 80600, vdd_beta.bottom, vdd_gamma.top)
    bias_gamma = box(cell, "m2", x, GAMMA_Y + 1130, gamma["XM22"]["x"] - 130, GAMMA_Y + 1530)
    for m in gamma.values():
        gate_via(cell, m)
    land(cell, x, span(bias_gamma))
    drop(cell, x, alpha["XM2"]["d"].top, bias_gamma.top)

    # right passes under left, so the two routes never cross
    for name, net, east, level in (("XM21", "left", 84000, 45000), ("XM22", "right", 94000, 44000)):
        west = BLEED_BARS[net]
        drain = extend(cell, gamma[name]["d"], east)
        bar = bars.level(net)
        # a lone stack's m3 would fall under the minimum area, so each m3 pad runs on upwards
        for x0, y0 in ((east, drain.bottom), (west, bar[0])):
            vias(cell, db.Box(x0, y0, x0 + SPINE, y0 + 400), "m2", "m4")
            box(cell, "m3", x0, y0, x0 + SPINE, y0 + 700)
        box(cell, "m4", west, bar[0], west + SPINE, level + 400)
        box(cell, "m4", west, level, east + SPINE, level + 400)
        box(cell, "m4", east, level, east + SPINE, drain.top)

    # clamp and sense, 5 V pfets in their own well
    well = db.Box(116500, 45840, 131030, 57000)
    box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    box(cell, "hvi", well.left, well.bottom, well.right, well.top)
    xm19 = place(cell, 117500, 48500, "p5", 16, 1, 2)
    xm15 = place(cell, 126770, 46500, "p5", 20, 1, 2)
    well_tap = tap(cell, db.Box(130200, 46500, 130700, 56500), "n", hv=True)
    box(cell, "m1", well_tap.right, 46500, VDD_RIGHT + SIDE, 47000)
    vias(cell, db.Box(VDD_RIGHT, 46500, VDD_RIGHT + SIDE, 47000), "m1", "m3")
    gate_via(cell, xm19)
    gate_via(cell, xm15)
    out_p5 = box(cell, "m2", xm19["x"] - 500, xm19["gate"][0], 129700, xm19["gate"][1])
    box(cell, "m2", 129300, xm15["s"].bottom, 129700, out_p5.top)
    land(cell, 118000, span(xm19["s"]))
    land(cell, 118000, span(vdd_beta))
    drop(cell, 118000, vdd_beta.bottom, xm19["s"].top)

    # right side spines
    drop(cell, VDD_RIGHT, vdd_mirror.bottom, 47000, SIDE)
    drop(cell, VSS_RIGHT, ARRAY_ROWS[0] - 780, vss_alpha.top, SIDE)

    # tracks below the capacitor
    for net, x0, x1 in (("pull", 96900, 126400), ("first", CORRIDOR["first"], 111700),
                        ("sense", CORRIDOR["first"], 119900), ("zero", CORRIDOR["zero"], 103400)):
        box(cell, "m2", x0, TRACK[net], x1, TRACK[net] + 400)
    pull_p5 = extend(cell, xm15["d"], 126000)
    sense_p5 = extend(cell, xm19["d"], xm19["d"].left, 119900)
    for net, x, line in (("pull", 96900, pull_beta), ("pull", 126000, pull_p5), ("first", 86500, first_mirror),
                         ("first", 111300, first_alpha), ("sense", 101100, sense_beta),
                         ("sense", 119500, sense_p5), ("zero", 103000, zero_beta)):
        land(cell, x, (TRACK[net], TRACK[net] + 400))
        land(cell, x, span(line))
        drop(cell, x, line.bottom, TRACK[net] + 400)

    # miller capacitor, with a second top plate pad below for zero's track
    x, y = CAPACITOR
    capacitor = mim(cell, x, y, 60, 60)
    plate = capacitor["box"].bottom + 1200
    vias(cell, db.Box(x + 3000, y - 2700, x + 4200, y - 1500), "m2", "m4")
    box(cell, "m4", x + 3000, y - 2700, x + 4200, y + 795)

    # m3 within 1.2 um of the bottom plate must be part of it (capm.2b_a and Magic's capm.11), so out
    # rises from below straight into the plate rather than onto a track beside it.
    for x, line in ((113500, out_alpha), (123200, out_p5)):
        land(cell, x, span(line))
        drop(cell, x, line.bottom, plate)

    # long resistors; rpm blocks keep 0.84 um apart
    xr1 = res(cell, 3480, RESISTOR_Y, 0.35, 1400, 20, 600)
    xr3 = res(cell, 17000, RESISTOR_Y, 0.35, 3900, 60, 600)
    xr2 = res(cell, 54520, RESISTOR_Y, 0.35, 2100, 30, 600)
    for head, net, x0, x1 in ((xr1["a"], "vdd", VDD_LEFT, None), (xr3["a"], "vss", VSS_LEFT, None),
                              (xr1["b"], "bias_n", None, CORRIDOR["bias_n"] + SPINE),
                              (xr3["b"], "sense", None, CORRIDOR["sense"] + SPINE),
                              (xr2["a"], "first", None, CORRIDOR["first"] + SPINE)):
        xc = resistor_drop(cell, head, LINE[net])
        box(cell, "m2", x0 or xc - 200, LINE[net][0], x1 or xc + 200, LINE[net][1])
    land(cell, VDD_LEFT, LINE["vdd"], SIDE)
    land(cell, VSS_LEFT, LINE["vss"], SIDE)
    for net, bottom in (("bias_n", span(bias_n)), ("sense", (TRACK["sense"], TRACK["sense"] + 400)),
                        ("first", (TRACK["first"], TRACK["first"] + 400))):
        land(cell, CORRIDOR[net], LINE[net])
        land(cell, CORRIDOR[net], bottom)
        drop(cell, CORRIDOR[net], bottom[0], LINE[net][1])
    head = xr2["b"]
    zero = db.Box(CORRIDOR["zero"], head.bottom - 500, CORRIDOR["zero"] + SPINE, head.bottom)
    vias(cell, zero, "m1", "m3")
    land(cell, CORRIDOR["zero"], (TRACK["zero"], TRACK["zero"] + 400))
    drop(cell, CORRIDOR["zero"], TRACK["zero"], zero.top)

    # left side spines
    drop(cell, VDD_LEFT, 2000, LINE["vdd"][1], SIDE)
    drop(cell, VSS_LEFT, 2900, LINE["vss"][1], SIDE)
    vias(cell, db.Box(VSS_LEFT, 2900, VSS_LEFT + SIDE, 3900), "m2", "m3")

    # ports, each with an m2 stem up to its via, vss straight into its bar
    ports = {}
    for net, x0, x1, trunk in (("vdd", 900, 4900, VDD_LEFT), ("vss", 7900, 11900, None),
                               ("inp", 14900, 15900, 15150), ("inn", 21700, 22700, 21950),
                               ("out", 130700, 131700, 130950)):
        ports[net] = box(cell, "m2", x0, 0, x1, 1000)
        if trunk is None:
            box(cell, "m2", VSS_LEFT, 2900, x1, 3900)
            box(cell, "m2", x0, 1000, x1, 2900)
            continue
        box(cell, "m2", x0, 1000, x1, 2500)
        vias(cell, db.Box(trunk, 2000, trunk + SIDE, 2500), "m2", "m3")
    drop(cell, 131000, 2000, plate)

    return finish(cell, ports, labels)


def finish(cell, ports, labels):
    """origin to the lower left of the outline, 1.5 um past the drawing on three sides"""
    drawn = cell.bbox()
    dx = 1500 - drawn.left
    cell.transform(db.Trans(db.Vector(dx, 0)))
    ports = {net: b.moved(dx, 0) for net, b in ports.items()}
    return outlined(cell, db.Box(0, 0, drawn.right + dx + 1500, drawn.top + 1500), ports, labels)


if __name__ == "__main__":
    layout, cell, ports = write_alone(draw, "ota")
    print(f"ota {cell.bbox().width() / 1000} x {cell.bbox().height() / 1000} um")
    for net, b in ports.items():
        print(net, b)
