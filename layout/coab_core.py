import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [os.path.join(kit, "libs.tech/klayout/python"),
             os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/coab_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("coab_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "m1.pin": (8, 2),
    "m2": (10, 0), "m2.pin": (10, 2), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0),
    "m3": (30, 0), "m3.pin": (30, 2), "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0),
    "m4": (50, 0), "m4.pin": (50, 2), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

kit_cells = pya.Layout()
kit_cells.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))

WIRE = 0.3     # every routed wire, metal 1 to 4
PITCH = 0.8    # tracks and stubs
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(name, x1, x2, y, width=WIRE):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    rect(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


copied = {}


def kit_cell(name):
    if name not in copied:
        cell = layout.create_cell(name)
        cell.copy_tree(kit_cells.cell(name))
        copied[name] = cell
    return copied[name]


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))


METALS = ["m1", "m2", "m3", "m4", "m5"]
STACK = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}


def via(x, y, bottom, upper):
    if bottom == upper:
        return
    place(pcell("via_stack", b_layer=STACK[bottom], t_layer=STACK[upper], vn_columns=1, vn_rows=1), x, y)
    if bottom == "m1":
        rect("m1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    # a landing pad alone is below the minimum metal area, so the layers passed through get a patch
    names = list(STACK)
    for name in names[names.index(bottom) + 1:names.index(upper)]:
        rect(name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def label(net, name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layer[name + ".pin"]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(layer[name + ".pin"]).insert(pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


# vertical stubs on metal 3, kept apart by net
stubs = []


def stub(net, x, y1, y2):
    low, high = min(y1, y2), max(y1, y2)
    for other, ox, olow, ohigh in stubs:
        if other != net and abs(ox - x) < PITCH - 1e-6 and low < ohigh + PITCH and olow < high + PITCH:
            raise RuntimeError(f"metal 3 stub of {net} at x={x:.3f} meets one of {other} at x={ox:.3f}")
    stubs.append((net, x, low, high))
    vwire("m3", x, low, high)


# channels: one metal 2 track a net, stubs on metal 3 from each terminal
QUIET = {"isense", "q", "qb", "vgp"}


class Channel:
    def __init__(self, name, bottom):
        self.name = name
        self.bottom = bottom
        self.requests = []
        self.order = []

    def connect(self, net, x, y, metal="m1"):
        if net not in self.order:
            self.order.append(net)
        self.requests.append((net, x, y, metal))

    def slots(self):
        # a free track on each side of a latch or detector net
        slots = []
        for net in self.order:
            if slots and (net in QUIET or slots[-1] in QUIET):
                slots.append(None)
            slots.append(net)
        return slots

    def track(self, net):
        return self.bottom + PITCH * (self.slots().index(net) + 1)

    def top(self):
        return self.bottom + PITCH * (len(self.slots()) + 1)

    def draw(self, trunks):
        # nets reached only from below take the lowest tracks and those reached only from above
        # the highest, so that stubs from the two sides cannot cross
        def side(net):
            ys = [y for other, _, y, _ in self.requests if other == net]
            return (min(ys) > self.bottom) - (max(ys) < self.bottom)
        self.order.sort(key=side)
        for net in self.order:
            y = self.track(net)
            xs = [x for other, x, _, _ in self.requests if other == net]
            if net in trunks:
                xs.append(trunks[net].x)
                trunks[net].reach(y)
            if max(xs) - min(xs) < 0.5:
                xs.append(min(xs) + 0.5)
            hwire("m2", min(xs), max(xs), y)
        for net, x, y, metal in self.requests:
            track = self.track(net)
            stub(net, x, y, track)
            via(x, y, metal, "m3")
            via(x, track, "m2", "m3")


class Trunk:
    def __init__(self, net, x):
        self.net = net
        self.x = x
        self.ys = []

    def reach(self, y):
        self.ys.append(y)
        via(self.x, y, "m2", "m3")

    def draw(self):
        low, high = min(self.ys), max(self.ys) + 2.0
        stub(self.net, self.x, low, high)
        label(self.net, "m3", self.x - WIRE / 2, high - 1.0, self.x + WIRE / 2, high + WIRE / 2)


def slot_width(w):
    return max(w + 0.57, w / 2 + PITCH + 0.05) + 1.05


# mos rotated so that the channel runs up: source strip at the bottom, drain strip at the top,
# gate contacted on poly to the right of the active area
class Mos:
    def __init__(self, kind, w, l, x, y, source, gate, drain):
        self.kind, self.w, self.l = kind, w, l
        self.x, self.y = x, y
        self.nets = {"s": source, "g": gate, "d": drain}
        cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=1)
        place(cell, x + w, y, rotation=1)
        # gate contact, poly bridge from the gate to the pad
        pad_x = x + max(w + 0.57, w / 2 + PITCH + 0.05)
        pad_y = y + 0.34 + l / 2
        rect("poly", x + w + 0.1, max(pad_y - 0.32, y + 0.34), pad_x, min(pad_y + 0.32, y + 0.34 + l))
        place(kit_cell("M1_GatPoly_CDNS_675179387644"), pad_x, pad_y)
        self.pins = {"s": (x + w / 2, y + 0.15), "d": (x + w / 2, y + l + 0.53), "g": (pad_x, pad_y)}

    def width(self):
        return slot_width(self.w)

    def height(self):
        return self.l + 0.68



def ptap_strip(x1, y1, x2, y2):
    # kit tie, its metal 1 widened to the whole strip
    width, length = x2 - x1, y2 - y1
    place(pcell("ptap1", w=f"{width:.3f}u", l=f"{length:.3f}u"), x1, y1)
    return (x1 + x2) / 2, (y1 + y2) / 2


def ntap_strip(x1, y1, x2, y2):
    width, length = x2 - x1, y2 - y1
    place(pcell("ntap1", w=f"{width:.3f}u", l=f"{length:.3f}u"), x1, y1)
    return (x1 + x2) / 2, (y1 + y2) / 2


# npn array
# q1 holds the middle of the centre column, with a dummy above and below it; q2 and q3 share
# the rest as mirrored checkerboards, so the three centroids fall on the array's centre, and a
# ring of dummies with all terminals on vss surrounds it
NPN_X, NPN_Y = 6.7, 7.11
NPN_COLUMNS, NPN_ROWS = 9, 8


def npn_group(row, column):
    if column == 4:
        return "va" if 2 <= row <= 5 else None
    folded = column if column < 4 else 8 - column
    return "e2" if (row + folded) % 2 == 0 else "t0"


def npn_array(left, bottom, above):
    npn = kit_cell("npn13G2")
    tracks = {"va": 1.9, "e2": 2.7, "t0": 3.5}
    trunk_x = {"t0": left - 1.0, "e2": left - 1.8, "va": left - 2.6}
    reach = {net: [] for net in tracks}
    centre_x = lambda column: left + (column + 1) * NPN_X + 3.35
    centre_y = lambda row: bottom + (row + 1) * NPN_Y + 3.33
    ring_bottom = bottom - 3.0
    ring_top = bottom + (NPN_ROWS + 2) * NPN_Y + 1.2
    for row in range(-1, NPN_ROWS + 1):
        for column in range(-1, NPN_COLUMNS + 1):
            x, y = centre_x(column), centre_y(row)
            place(npn, x, y)
            rect("m1", x + 0.9, y - 1.26, x + 1.3, y + 1.25)
            via(x, y, "m2", "m3")
            inside = 0 <= row < NPN_ROWS and 0 <= column < NPN_COLUMNS
            if not inside or npn_group(row, column) is None:
                rect("m2", x, y - 0.3, x + 1.3, y + 0.3)
                via(x + 1.1, y, "m1", "m2")
                continue
            net = npn_group(row, column)
            vwire("m1", x + 1.1, y + 1.0, y + tracks[net], width=0.4)
            via(x + 1.1, y + tracks[net], "m1", "m2")
            reach[net].append((x + 1.1, y + tracks[net]))
    # emitters and dummies to vss, on a metal 3 column each, from the ring below to the top dummy row
    for column in range(-1, NPN_COLUMNS + 1):
        x = centre_x(column)
        stub("vss", x, ring_bottom + 0.39, centre_y(NPN_ROWS))
        via(x, ring_bottom + 0.39, "m1", "m3")
    # collector rows to trunks at the left, trunks up into the channel
    for net, points in reach.items():
        for y in sorted({y for _, y in points}):
            xs = [x for x, other in points if other == y]
            hwire("m2", trunk_x[net], max(xs), y)
            via(trunk_x[net], y, "m2", "m3")
        low = min(y for _, y in points)
        stub(net, trunk_x[net], low, ring_top + 1.5)
        above.connect(net, trunk_x[net], ring_top + 1.5, "m3")
    # substrate ring
    ring_left, ring_right = left - 4.2, left + (NPN_COLUMNS + 2) * NPN_X + 1.2
    ptap_strip(ring_left, ring_bottom, ring_right, ring_bottom + 0.78)
    ptap_strip(ring_left, ring_top - 0.78, ring_right, ring_top)
    ptap_strip(ring_left, ring_bottom + 1.4, ring_left + 0.78, ring_top - 1.4)
    ptap_strip(ring_right - 0.78, ring_bottom + 1.4, ring_right, ring_top - 1.4)
    for x in (ring_left + 0.39, ring_right - 0.39):
        vwire("m1", x, ring_bottom + 0.39, ring_top - 0.39, width=0.5)
    above.connect("vss", ring_right - 0.39, ring_top - 0.39, "m1")
    return ring_right, ring_top


# resistor rows: units 1.4 um apart, each contacted at both ends, one dummy at each end of a row
SLOT = 1.36
ROW_PITCH = 24.4


class ResistorRows:
    def __init__(self, left, top, rows, columns, length):
        self.left, self.top, self.rows, self.columns, self.length = left, top, rows, columns, length
        self.right = left + (columns + 2) * SLOT
        unit = pcell("rhigh", w="1u", l=f"{length}u")
        for row in range(rows):
            for column in range(-1, columns + 1):
                place(unit, self.x(column) - 0.5, self.base(row))
        # dummies tied to vss on metal 1 at the ends of every row
        for end, column in ((self.left - 1.0, -1), (self.right + 3.4, columns)):
            for row in range(rows):
                for side in ("bottom", "top"):
                    y = self.pad(row, side)
                    rect("m1", min(end, self.x(column)), y - 0.13, max(end, self.x(column)), y + 0.13)
            vwire("m1", end, self.pad(rows - 1, "bottom"), self.pad(0, "top"))

    def x(self, column):
        return self.left + (column + 1) * SLOT + 0.5

    def base(self, row):
        return self.top - 22.4 - row * ROW_PITCH

    def pad(self, row, side):
        return self.base(row) + (self.length + 0.28 if side == "top" else -0.28)

    def track(self, row, side, level):
        offset = 1.0 + level * PITCH
        return self.pad(row, side) + (offset if side == "top" else -offset)

    def bottom(self):
        return self.track(self.rows - 1, "bottom", 1) - 0.5

    def pad_stub(self, row, column, side, levels):
        vwire("m1", self.x(column), self.pad(row, side), self.track(row, side, levels - 1))

    def link(self, net, side, level, first, second):
        (row_a, column_a), (row_b, column_b) = first, second
        ya, yb = self.track(row_a, side, level), self.track(row_b, side, level)
        xa, xb = self.x(column_a), self.x(column_b)
        via(xa, ya, "m1", "m2")
        via(xb, yb, "m1", "m2")
        if row_a == row_b:
            hwire("m2", xa, xb, ya)
            return
        at_right = column_a > self.columns // 2
        end = self.right + 1.0 + level * PITCH if at_right else self.left - 1.8 - level * PITCH
        hwire("m2", xa, end, ya)
        hwire("m2", xb, end, yb)
        via(end, ya, "m2", "m3")
        via(end, yb, "m2", "m3")
        stub(net, end, ya, yb)


def serpentine(rows, columns):
    order = []
    for row in range(rows):
        sweep = range(columns) if row % 2 == 0 else reversed(range(columns))
        order += [(row, column) for column in sweep]
    return order


# r1 and the fixed part of r2, interdigitated: 19 r1 units spread evenly among 147 of r2 along
# one serpentine; links of r1 on the inner track of each side, of r2 on the outer, and every pad
# wired out to the outer track, so that both see the same contacts and metal
def r_array(left, top, above):
    rows = ResistorRows(left, top, 2, 83, 19.4)
    slots = serpentine(2, 83)
    first = [round((k + 0.5) * 166 / 19 - 0.5) for k in range(19)]
    r1 = [slots[index] for index in first]
    r2 = [slot for index, slot in enumerate(slots) if index not in first]
    for row in range(2):
        for column in range(-1, 84):
            for side in ("bottom", "top"):
                rows.pad_stub(row, column, side, 2)
    for net, units, level, start, end in (("r1", r1, 0, "vb", "e2"), ("r2", r2, 1, "vref", "t6")):
        for index in range(len(units) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            rows.link(f"{net}_{index}", side, level, units[index], units[index + 1])
        last_side = "top" if (len(units) - 1) % 2 == 0 else "bottom"
        for terminal, (row, column), side in ((start, units[0], "bottom"), (end, units[-1], last_side)):
            x, y = rows.x(column), rows.track(row, side, level)
            if row == 0:
                above.connect(terminal, x, y, "m1")
                continue
            # the lower row's ends leave at the left, clear of the upper row's
            exit = rows.left - 1.8 - level * PITCH
            via(x, y, "m1", "m2")
            hwire("m2", x, exit, y)
            above.connect(terminal, exit, y, "m2")
    above.connect("vss", rows.left - 1.0, rows.pad(0, "top"), "m1")
    above.connect("vss", rows.right + 3.4, rows.pad(0, "top"), "m1")
    return rows


# trim units: nine pieces, three strings of three in parallel; a unit's ends are metal 2 buses on
# its top and bottom track, units alternate in orientation so that one bus joins two units
def trim_array(left, top, above):
    rows = ResistorRows(left, top, 7, 81, 18.14)
    taps = {32: "t5", 48: "t4", 56: "t3", 60: "t2", 62: "t1", 63: "t0"}
    units = serpentine(7, 9)

    def piece_column(unit, piece):
        row, position = units[unit]
        return position * 9 + (piece if row % 2 == 0 else 8 - piece)

    # strings: first piece joined to the second at the far side, second to third at the near side
    for unit, (row, _) in enumerate(units):
        near, far = ("bottom", "top") if unit % 2 == 0 else ("top", "bottom")
        for string in range(3):
            columns = [piece_column(unit, 3 * string + piece) for piece in range(3)]
            for side, pair in ((far, columns[0:2]), (near, columns[1:3])):
                y = rows.pad(row, side)
                rect("m1", min(pair) * SLOT + rows.left + SLOT + 0.02, y - 0.13,
                     max(pair) * SLOT + rows.left + SLOT + 0.98, y + 0.13)
    # buses: the a end (first pieces) and the b end (third pieces) of each unit
    def ends(unit, which):
        return [piece_column(unit, 3 * string + which) for string in range(3)]

    def bus(net, row, side, columns):
        y = rows.track(row, side, 0)
        for column in columns:
            rows.pad_stub(row, column, side, 1)
            via(rows.x(column), y, "m1", "m2")
        hwire("m2", rows.x(min(columns)), rows.x(max(columns)), y)
        return y

    # t6 end of the chain
    row, _ = units[0]
    y = bus("t6", row, "bottom", ends(0, 0))
    above.connect("t6", rows.x(ends(0, 0)[0]), y, "m2")
    for unit in range(63):
        row, _ = units[unit]
        side = "top" if unit % 2 == 0 else "bottom"
        net = taps.get(unit + 1, f"trim_{unit}")
        if unit == 62:
            y = bus(net, row, side, ends(unit, 2))
            above.connect(net, rows.x(ends(unit, 2)[1]), y, "m2")
            continue
        next_row, _ = units[unit + 1]
        if next_row == row:
            y = bus(net, row, side, ends(unit, 2) + ends(unit + 1, 0))
        else:
            y = bus(net, row, side, ends(unit, 2))
            bus(net, next_row, side, ends(unit + 1, 0))
            rows.link(net, side, 0, (row, ends(unit, 2)[2]), (next_row, ends(unit + 1, 0)[0]))
        if net in taps.values():
            above.connect(net, rows.x(ends(unit, 2)[1]), y, "m2")
    above.connect("vss", rows.left - 1.0, rows.pad(0, "top"), "m1")
    above.connect("vss", rows.right + 3.4, rows.pad(0, "top"), "m1")
    return rows


# mos rows: sources to the channel below, drains to the channel above, gates to either
def mos_row(devices, x, y, below, above, gates):
    placed = []
    for kind, w, l, source, gate, drain, *lift in devices:
        if kind is None:
            x += w
            continue
        device = Mos(kind, w, l, x, y + sum(lift), source, gate, drain)
        for pin, channel in (("s", below), ("d", above), ("g", gates)):
            channel.connect(device.nets[pin], *device.pins[pin])
        placed.append(device)
        x += device.width()
    return placed, x


UNIT = ("p", 1.0, 48.0)
BIAS = ("p", 0.5, 24.0)
CASCODE = ("p", 1.0, 4.0)
P_TIER = UNIT[2] + 3.5
TIE = 2.0


def mirror_rows(x, y, cascode_y, c1, c2, c3):
    # interdigitated legs a, b, out and bank reference between dummies; the bias legs at the ends
    legs = "abokkobaabokkoba"
    drains = {"a": "pa", "b": "pb", "o": "po", "k": "pk"}
    outputs = {"a": "va", "b": "vb", "o": "vref", "k": "ibank", "n": "inb", "c": "ibcas"}
    half = len(legs) // 2
    order = ["tie", "t", "t", "n", "n", "c", "dummy"] + list(legs[:half]) + ["tie"] + list(legs[half:]) \
        + ["dummy", "p", "n", "t", "t", "tie"]
    mirror, cascodes = [], []
    for leg in order:
        if leg == "tie":
            mirror.append((None, TIE, 0, "tie", "", ""))
            cascodes.append((None, TIE, 0, "", "", ""))
            continue
        if leg == "dummy":
            mirror.append(UNIT + ("vdd", "vdd", "vdd"))
            cascodes.append(CASCODE + ("vdd", "vdd", "vdd"))
            continue
        drain = {"t": "itail", "p": "np", "n": "pn", "c": "pc"}.get(leg, drains.get(leg))
        if leg in drains:
            mirror.append(UNIT + ("vdd", "vgp", drain))
        else:
            # the narrower bias unit sits in the column of a unit with its drain on the unit's,
            # so the cascode's source meets it on one via; lifted to the head of the tier, its
            # drain stub does not run beside its gate stub, which loaded vgp with some 20 fF
            shift = (UNIT[1] - BIAS[1]) / 2
            mirror.append((None, shift, 0, "", "", ""))
            mirror.append(BIAS + ("vdd", "vgp", drain, UNIT[2] - BIAS[2]))
            mirror.append((None, slot_width(UNIT[1]) - slot_width(BIAS[1]) - shift, 0, "", "", ""))
        if leg in outputs:
            cascodes.append(CASCODE + (drain, "vcp", outputs[leg]))
        else:
            cascodes.append((None, slot_width(1.0), 0, "", "", ""))
    rows, end = mos_row(mirror, x, y, c1, c2, c2)

    # n-well ties in columns of their own, at the ends and between the halves of the legs,
    # joined to the ties along the foot and the head
    column = x
    for kind, w, _, source, gate, drain, *_ in mirror:
        if kind is None and source == "tie":
            ntap_strip(column + 0.5, y - 0.9, column + TIE - 0.5, y + UNIT[2] + 1.0)
            rect("m1", column + 0.6, y - 1.5, column + TIE - 0.6, y - 0.6)
            rect("m1", column + 0.6, y + UNIT[2] + 0.8, column + TIE - 0.6, y + UNIT[2] + 1.6)
        column += w if kind is None else slot_width(w)
    mos_row(cascodes, x, cascode_y, c2, c3, c3)
    return end


# start-up, cascode bias and power-down devices, p channel
LOGIC_P = [
    ("p", 0.5, 0.5, "vdd", "on", "vgp"),      # xmup1
    ("p", 0.5, 0.5, "vdd", "on", "vcp"),      # xmup2
    ("p", 2.0, 0.5, "vdd", "q", "sd"),        # xmsw
    ("p", 4.0, 12.0, "sd", "vgp", "vgp"),     # xmsd
    ("p", 0.5, 12.0, "vdd", "vgp", "rr", 36.0),   # xmac, at the head so its drain stub is short
    ("p", 0.5, 1.0, "vdd", "on", "rr"),       # xmrp
    ("p", 1.0, 1.0, "vdd", "rr", "d1"),       # xmd1p
    ("p", 0.5, 1.0, "vdd", "d1", "d2"),       # xmd2p
    ("p", 0.3, 4.0, "vdd", "isense", "qs"),   # xms3
    ("p", 0.3, 4.0, "qs", "q", "qb"),         # xms4
    ("p", 0.3, 4.0, "vdd", "on_b", "qr"),     # xmr3
    ("p", 0.3, 4.0, "qr", "qb", "q"),         # xmr4
    ("p", 2.0, 0.5, "vdd", "q", "ga"),        # xmg3
    ("p", 2.0, 0.5, "ga", "on_b", "armed"),   # xmg4
]

# n channel, all on the substrate
LOGIC_N = [
    ("n", 1.0, 8.0, "vss", "np", "np"),       # xmpn
    ("n", 1.0, 8.0, "vss", "np", "vcp"),      # xmps
    ("n", 0.3, 2.0, "vss", "on_b", "va"),     # xmdn1
    ("n", 0.3, 2.0, "vss", "on_b", "vb"),     # xmdn2
    ("n", 10.0, 1.0, "vss_su", "ninj", "ninj"),   # xmrd
    ("n", 10.0, 1.0, "vss_su", "ninj", "vgp"),    # xmin
    ("n", 0.3, 10.0, "vss_su", "ninj", "isense"),  # xmlk
    ("n", 0.5, 1.0, "vss_su", "on_b", "isense"),  # xmdr
    ("n", 0.5, 1.0, "vss_su", "dead", "isense"),  # xmx1
    ("n", 1.0, 1.0, "vss_su", "isense", "qb"),    # xms1
    ("n", 0.5, 0.5, "vss_su", "q", "qb"),     # xms2
    ("n", 0.5, 0.5, "vss_su", "on_b", "q"),   # xmr1
    ("n", 0.5, 0.5, "vss_su", "qb", "q"),     # xmr2
    ("n", 0.5, 0.5, "vss_su", "dead", "q"),   # xmx2
    ("n", 0.5, 0.5, "vss_su", "q", "armed"),  # xmg1
    ("n", 0.5, 0.5, "vss_su", "on_b", "armed"),   # xmg2
    ("n", 0.3, 10.0, "vss_su", "rr", "d1"),   # xmd1n
    ("n", 0.5, 1.0, "vss_su", "d1", "d2"),    # xmd2n
    ("n", 1.0, 0.5, "vss_su", "d2", "dead"),  # xmfn
]


# long devices lie along x with the gate contacted above the channel
class LongMos:
    def __init__(self, w, l, x, y, left, gate, right, gate_x=None):
        self.x, self.y, self.w, self.l = x, y, w, l
        place(pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=1), x, y)
        pad_x = x + 0.34 + l / 2 if gate_x is None else gate_x
        pad_y = y + w + 0.57
        rect("poly", pad_x - 0.32, y + w, pad_x + 0.32, pad_y)
        place(kit_cell("M1_GatPoly_CDNS_675179387644"), pad_x, pad_y)
        self.nets = {"left": left, "gate": gate, "right": right}
        self.pins = {"left": (x + 0.15, y + w / 2), "right": (x + l + 0.53, y + w / 2), "gate": (pad_x, pad_y)}


def long_devices(x, y, above):
    pitch = 1.9
    rows = []
    # six 200 um devices in series fold back and forth, the gates joined by one strap
    chain = ["vdd", "f1", "f2", "f3", "f4", "f5", "dead"]
    ntap_strip(x - 1.2, y, x + 205.0, y + 1.0)
    base = y + 2.0
    for index in range(6):
        left, right = (chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
        rows.append(LongMos(0.3, 200.0, x, base + index * pitch, left, "d2", right, gate_x=x + 100.0))
    for index in range(5):
        lower, upper = rows[index], rows[index + 1]
        end = "right" if index % 2 == 0 else "left"
        px = lower.pins[end][0]
        vwire("m1", px, lower.pins[end][1], upper.pins[end][1], width=0.16)
    vwire("m1", x + 0.15, y + 0.5, rows[0].pins["left"][1], width=0.16)
    vwire("m1", x + 100.0, rows[0].pins["gate"][1], rows[5].pins["gate"][1])
    above.connect("d2", *rows[5].pins["gate"])
    dead_y = rows[5].pins["left"][1]
    hwire("m1", x - 1.6, x + 0.15, dead_y, width=0.16)
    above.connect("dead", x - 1.6, dead_y)
    above.connect("vdd", x - 0.8, y + 0.5)

    # injector reference and bias boost share their armed end
    row_y = base + 6 * pitch
    reference = LongMos(0.3, 100.0, x, row_y, "ninj", "vss_su", "armed")
    boost = LongMos(0.3, 100.0, x + 102.0, row_y, "armed", "q", "inb")
    hwire("m1", reference.pins["right"][0], boost.pins["left"][0], row_y + 0.15, width=0.16)
    above.connect("ninj", *reference.pins["left"])
    above.connect("vss_su", *reference.pins["gate"])
    above.connect("armed", *boost.pins["left"])
    above.connect("q", *boost.pins["gate"])
    above.connect("inb", *boost.pins["right"])

    # cascode bias diode
    diode_y = row_y + pitch
    diode = LongMos(0.3, 60.0, x + 110.0, diode_y, "vdd", "vcp", "vcp")
    gate_x, gate_y = diode.pins["gate"]
    right_x, right_y = diode.pins["right"]
    hwire("m1", gate_x, right_x, gate_y)
    vwire("m1", right_x, right_y, gate_y, width=0.16)
    above.connect("vcp", right_x, gate_y)
    top_strip = diode_y + 2.0
    ntap_strip(x - 1.2, top_strip, x + 205.0, top_strip + 1.0)
    vwire("m1", x + 110.15, diode.pins["left"][1], top_strip + 0.5, width=0.16)
    above.connect("vdd", x - 0.8, top_strip + 0.5)
    # n-well and thick oxide over the whole group
    rect("nwell", x - 2.0, y - 0.8, x + 205.8, top_strip + 1.8)
    rect("tgo", x - 2.0, y - 0.8, x + 205.8, top_strip + 1.8)
    return top_strip + 1.7


# mim capacitors: bottom plate out on metal 5 to the left, top plate to metal 5 at the right
def mim(w, x, y, top_net, bottom_net, above):
    place(pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)
    rect("m5", x - 2.4, y - 0.6, x, y + 0.6)
    via(x - 1.8, y, "m3", "m5")
    above.connect(bottom_net, x - 1.8, y, "m3")
    rect("tm1", x + w - 1.0, y + w / 2 - 0.82, x + w + 3.2, y + w / 2 + 0.82)
    place(kit_cell("TM1_M5_CDNS_675179387645"), x + w + 3.0, y + w / 2)
    via(x + w + 3.0, y + w / 2, "m3", "m5")
    above.connect(top_net, x + w + 3.0, y + w / 2, "m3")
    return x + w + 7.0


PORTS = ["vdd", "vss", "vss_su", "on", "on_b", "vgp", "va", "vb", "vref", "t0", "t1", "t2", "t3", "t4",
         "t5", "t6", "itail", "inb", "isense", "ibank", "ibcas"]

# tiers from the bottom: arrays, channel 1, mirror and p-channel logic, channel 2, cascodes and
# n-channel logic, channel 3, long devices and capacitors, channel 4
TIER_A = 180.0
channels = [Channel("1", TIER_A + 2.0)]

ring_right, _ = npn_array(6.0, TIER_A - 72.3, channels[0])
resistors = r_array(ring_right + 6.0, TIER_A, channels[0])
trim = trim_array(resistors.right + 8.0, TIER_A, channels[0])

C1_HEIGHT, C2_HEIGHT, C3_HEIGHT, C4_HEIGHT = 20.0, 30.0, 24.0, 16.0
tier_b = TIER_A + 2.0 + C1_HEIGHT + 2.5
channels.append(Channel("2", tier_b + P_TIER + 1.0))
tier_c = channels[1].bottom + C2_HEIGHT + 1.0
channels.append(Channel("3", tier_c + 13.0))
tier_d = channels[2].bottom + C3_HEIGHT + 1.0
c1, c2, c3 = channels

# p-channel tier: one n-well, ties along its foot
mirror_end = mirror_rows(8.0, tier_b, tier_c, c1, c2, c3)
_, logic_end = mos_row(LOGIC_P, mirror_end + 2.0, tier_b, c1, c2, c2)
ntap_strip(6.0, tier_b - 2.2, logic_end, tier_b - 1.2)
c1.connect("vdd", 6.5, tier_b - 1.7)

# the long mirror units reach past the latch-up distance of the foot, so ties along the head too
ntap_strip(6.0, tier_b + UNIT[2] + 1.3, mirror_end, tier_b + UNIT[2] + 2.3)
c2.connect("vdd", 6.5, tier_b + UNIT[2] + 1.8)
rect("nwell", 5.2, tier_b - 3.0, logic_end + 0.8, tier_b + P_TIER)
rect("tgo", 5.2, tier_b - 3.0, logic_end + 0.8, tier_b + P_TIER)

# cascode row in its own well, ties along its head
cascode_end = mirror_end
ntap_strip(6.0, tier_c + 5.6, cascode_end, tier_c + 6.6)
c3.connect("vdd", 6.5, tier_c + 6.1)
rect("nwell", 5.2, tier_c - 0.7, cascode_end + 0.8, tier_c + 7.4)
rect("tgo", 5.2, tier_c - 0.7, cascode_end + 0.8, tier_c + 7.4)

# the well also lies under channel 2 between the two tiers, so that vgp's tracks there couple
# to vdd and not to the substrate, which held vgp back on a fast supply step
rect("nwell", 5.2, tier_b + P_TIER, cascode_end + 0.8, tier_c - 0.7)

# n-channel tier clear of the p-channel logic above its sources
n_start = logic_end + 4.0
_, n_end = mos_row(LOGIC_N, n_start, tier_c, c2, c3, c3)
ptap_strip(n_start, tier_c + 11.6, n_end + 1.0, tier_c + 12.38)
c3.connect("vss", n_end + 0.6, tier_c + 12.0)
rect("tgo", n_start - 0.7, tier_c - 0.7, n_end + 1.7, tier_c + 13.0)

# and under channel 3 as far as the cascode row reaches, up to the long devices' well
rect("nwell", 5.2, tier_c + 7.4, cascode_end + 0.8, tier_d - 0.8)

channels.append(Channel("4", 0.0))
c4 = channels[3]
d_top = long_devices(8.0, tier_d, c4)
cap_x = 8.0 + 215.0
cap_x = mim(5.0, cap_x, tier_d + 2.0, "q", "vss_su", c4)
cap_x = mim(5.0, cap_x, tier_d + 2.0, "qb", "vdd", c4)
cap_x = mim(26.0, cap_x, tier_d + 2.0, "rr", "vss_su", c4)
cap_x = mim(25.0, cap_x, tier_d + 2.0, "dead", "vss_su", c4)
c4.bottom = max(d_top, tier_d + 28.6) + 1.0

# trunks on the left for ports and for nets that span channels
nets = []
for channel in channels:
    for net in channel.order:
        if net not in nets:
            nets.append(net)
spanning = [net for net in nets if net in PORTS or sum(net in c.order for c in channels) > 1]


# start-up nets have their trunks right of the n-channel logic; on the left their tracks
# crossed the whole core and loaded the latch and the detector with some 100 fF each
def start_up_net(net):
    xs = [x for channel in channels for other, x, _, _ in channel.requests if other == net]
    above = any(net in channel.order for channel in channels[1:])
    return above and net not in ("vdd", "vss", "vss_su") and min(xs) > mirror_end


left = [net for net in spanning if not start_up_net(net)]
right = [net for net in spanning if start_up_net(net)]
trunks = {}
x = -1.0
for index, net in enumerate(left):
    if index and (net in QUIET or left[index - 1] in QUIET):
        x -= PITCH
    trunks[net] = Trunk(net, x)
    x -= PITCH
x = n_end + 2.0
for index, net in enumerate(right):
    if index and (net in QUIET or right[index - 1] in QUIET):
        x += PITCH
    trunks[net] = Trunk(net, x)
    x += PITCH
print("trunks right of the logic:", " ".join(right))
for channel, limit in zip(channels, (tier_b - 3.0, channels[1].bottom + C2_HEIGHT, channels[2].bottom + C3_HEIGHT, 1e9)):
    channel.draw(trunks)
    print(f"channel {channel.name}: {len(channel.order)} tracks, top {channel.top():.1f}, room to {limit:.1f}")
    if channel.top() > limit:
        raise RuntimeError(f"channel {channel.name} overflows")
for trunk in trunks.values():
    trunk.draw()

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f"coab_core {box.width():.1f} x {box.height():.1f} um")
