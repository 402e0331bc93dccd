# stage1 layout

import os

import klayout.db as db

OUTPUT = os.environ.get("STAGE1_GDS", "build/stage1.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("stage1")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut name, size, pitch, enclosure by the metal below, enclosure by the metal above
CUTS = [("Via1", 0.19, 0.41, 0.06, 0.06), ("Via2", 0.19, 0.41, 0.06, 0.06), ("Via3", 0.19, 0.41, 0.06, 0.06),
        ("Via4", 0.19, 0.41, 0.06, 0.06), ("TopVia1", 0.42, 0.84, 0.1, 0.42)]
M1, M2, M3, M4, M5, TM1 = range(6)
MIN_WIDTH = {M1: 0.16, M2: 0.2, M3: 0.2, M4: 0.2, M5: 0.2, TM1: 1.64}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def pad(level, x, y, half_x, half_y):
    half_x, half_y = max(half_x, MIN_WIDTH[level] / 2), max(half_y, MIN_WIDTH[level] / 2)
    # stretch landings above Metal1 to the 0.144 um2 minimum area (M2.d and up)
    if level != M1:
        half_x = max(half_x, 0.04 / half_y)
    rect(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)


def vias(x, y, low, high, cols=1, rows=1):
    for level in range(low, high):
        name, size, pitch, below, above = CUTS[level]
        span_x, span_y = (cols - 1) * pitch + size, (rows - 1) * pitch + size
        for col in range(cols):
            for row in range(rows):
                cx = x - span_x / 2 + col * pitch + size / 2
                cy = y - span_y / 2 + row * pitch + size / 2
                rect(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        pad(level, x, y, span_x / 2 + below, span_y / 2 + below)
        pad(level + 1, x, y, span_x / 2 + above, span_y / 2 + above)


def label(level, x, y, net, port):
    purpose = 2 if port else 25
    number = LAYERS[METALS[level]][0]
    shapes = top.shapes(layout.layer(number, purpose))
    if port:
        shapes.insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    shapes.insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def place(name, x, y, rotate=False, **params):
    cell = layout.create_cell(name, "SG13_dev", dict(params))
    trans = db.DTrans(db.DTrans.R90 if rotate else db.DTrans.R0, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(cell, name, trans):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


PORTS = ["vdd", "vss", "vin", "vref", "vcm", "vpr", "ib1", "rst", "rstb", "out1", "fb1"]
# order the left Metal5 trunks, outermost first
TRUNK_NETS = ["vin", "fb1", "vdd", "ib1", "tail", "vcn", "fold_a", "fold_b", "rep", "mirror", "out1",
              "src_a", "src_b", "vss"]
trunk_x = {net: 2.0 + 2.0 * index for index, net in enumerate(TRUNK_NETS)}
trunk_taps = {}
LINE_PITCH = 1.2
X0 = 40.0


def trunk_tap(net, x, y):
    """Join a Metal4 line at height y to the Metal5 trunk of net."""
    trunk_taps.setdefault(net, []).append(y)
    vias(x, y, M4, M5, cols=1, rows=1)


class Row:
    """Devices on one base line with a channel of Metal4 lines above them."""

    def __init__(self, base, nets):
        self.base, self.nets = base, nets
        self.device_y = base + 2.4
        self.height = self.device_y
        self.stubs = []

    def stub(self, x, y, net):
        self.stubs.append((x, y, net))

    def finish(self):
        first = self.height + 1.2
        lines = {net: first + LINE_PITCH * index for index, net in enumerate(self.nets)}
        reach = {net: [] for net in self.nets}
        for x, y, net in self.stubs:
            rect("Metal3", x - 0.2, y - 0.2, x + 0.2, lines[net] + 0.3)
            vias(x, lines[net], M3, M4)
            reach[net].append(x)
        for net, y in lines.items():
            xs = reach[net]
            if net in trunk_x:
                xs.append(trunk_x[net] + 0.5)
                trunk_tap(net, trunk_x[net] + 0.5, y)
            if not xs:
                continue
            rect("Metal4", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
            if net in PORTS and net not in trunk_x:
                label(M4, max(xs), y, net, True)
        return first + LINE_PITCH * (len(self.nets) - 1) + 0.3


def mos(row, kind, x, w, l, ng, gate, drain, source):
    """A PCell transistor with a gate bar above, sources joined below and drains on Metal2."""
    y = row.device_y
    cell, trans = place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    finger = w / ng
    stripes = boxes(cell, "Metal1", trans)
    fingers = boxes(cell, "GatPoly", trans)
    left, right = fingers[0].left, fingers[-1].right

    # join the gates with a poly bar
    rect("GatPoly", left, y + finger + 0.1, right, y + finger + 0.6)
    for poly in fingers:
        centre = (poly.left + poly.right) / 2
        rect("Cont", centre - 0.08, y + finger + 0.32, centre + 0.08, y + finger + 0.48)
    gate_x = stripes[0].left - 0.9
    rect("Metal1", gate_x - 0.2, y + finger + 0.25, right, y + finger + 0.55)
    vias(gate_x, y + finger + 0.4, M1, M3)
    row.stub(gate_x, y + finger + 0.4, gate)

    # join the sources below the fingers
    sources = stripes[0::2]
    for stripe in sources:
        rect("Metal1", stripe.left, y - 0.6, stripe.right, stripe.bottom + 0.1)
    rect("Metal1", sources[0].left, y - 0.75, sources[-1].right, y - 0.45)
    source_x = (sources[0].left + sources[0].right) / 2
    vias(source_x, y - 0.6, M1, M3)
    row.stub(source_x, y - 0.6, source)

    # collect the drains on Metal2
    drains = stripes[1::2]
    middle = y + finger / 2
    for stripe in drains:
        centre = (stripe.left + stripe.right) / 2
        vias(centre, middle, M1, M2)
    rect("Metal2", (drains[0].left + drains[0].right) / 2 - 0.155, middle - 0.155,
         (drains[-1].left + drains[-1].right) / 2 + 0.155, middle + 0.155)
    drain_x = (drains[0].left + drains[0].right) / 2
    vias(drain_x, middle, M2, M3)
    row.stub(drain_x, middle, drain)

    row.height = max(row.height, y + finger + 0.6)
    return max(stripe.right for stripe in stripes) + 0.07


def tap(row, kind, x1, x2, net):
    """A substrate or well tie under a row, joined to net at its right end."""
    y = row.base
    length = round(x2 - x1, 2)
    place(kind, x1 + length, y, rotate=True, w="1u", l=f"{length:g}u")
    vias(x1 + length - 0.5, y + 0.5, M1, M3)
    row.stub(x1 + length - 0.5, y + 0.5, net)


def devices(row, specs, x):
    """Place transistors left to right from x with room for each gate stub; give the right end."""
    for kind, w, l, ng, gate, drain, source in specs:
        x = mos(row, kind, x + 1.6, w, l, ng, gate, drain, source) + 1.4
    return x


def well(x1, y1, x2, y2, thick=False, nwell=True):
    if nwell:
        rect("NWell", x1, y1, x2, y2)
    if thick:
        rect("ThickGateOx", x1, y1, x2, y2)



# set the capacitor array grid
COLUMN_PITCH, ROW_PITCH, EDGE = 29.0, 31.0, 2.5


def column_x(column):
    return X0 + column * COLUMN_PITCH + (EDGE if column >= 1 else 0) + (EDGE if column >= 13 else 0)


X_INN = column_x(0) + 28.65
X_INP = column_x(12) + 28.65
X_VREF = column_x(13) + 31.0
trunk_x["inn"], trunk_x["inp"], trunk_x["vref"] = X_INN - 0.5, X_INP - 0.5, X_VREF - 0.5

# place the NMOS cascodes and the cascode-gate diode in quarters
CASCODE = {"A": (40, 4, "vcn", "mirror", "fold_a"), "B": (40, 4, "vcn", "out1", "fold_b"),
           "V": (20, 2, "vcn", "vcn", "rep")}
y = 2.0
start = y
for pattern in ["AVB", "BVA", "AVB", "BVA"]:
    row = Row(y, ["vss", "vcn", "fold_a", "fold_b", "rep", "mirror", "out1"])
    end = devices(row, [("nmosHV", CASCODE[key][0], 16, *CASCODE[key][1:]) for key in pattern], X0)
    tap(row, "ptap1", X0, end, "vss")
    y = row.finish() + 0.8
well(X0 - 1.5, start - 1.0, end + 1.5, y - 0.8, thick=True, nwell=False)


def chain_end(row, head, net, jog):
    x, y = head.center().x, head.center().y
    vias(x, y, M1, M2)
    rect("Metal2", min(x, x + jog) - 0.155, y - 0.155, max(x, x + jog) + 0.155, y + 0.155)
    vias(x + jog, y, M2, M3)
    row.stub(x + jog, y, net)


# chain the folding sinks, replica leg and mirror degeneration
CHAINS = [("fold_a", "vss", 4, 13.4), ("fold_b", "vss", 4, 13.4), ("rep", "vss", 15, 54.4),
          ("vdd", "src_a", 5, 80.0), ("vdd", "src_b", 5, 80.0)]
row = Row(y, ["fold_a", "fold_b", "rep", "vss", "vdd", "src_a", "src_b"])
x = X0 + 2.0
for first, last, units, length in CHAINS:
    heads = []
    for unit in range(units):
        cell, trans = place("rppd", x + length + 0.6, row.base + 1.0 + 2.0 * unit, rotate=True,
                            w="0.5u", l=f"{length:g}u", b="0")
        heads.append(boxes(cell, "Metal1", trans))
    for unit in range(units - 1):
        side = 1 if unit % 2 == 0 else 0
        lower, upper = heads[unit][side], heads[unit + 1][side]
        rect("Metal1", lower.left, lower.bottom, lower.right, upper.top)
    chain_end(row, heads[0][0], first, -0.9)
    if units % 2:
        chain_end(row, heads[-1][1], last, 0.9)
    else:
        chain_end(row, heads[-1][0], last, -1.9)
    row.height = max(row.height, row.base + 1.0 + 2.0 * units)
    x += length + 6.0
y = row.finish() + 0.8

# place the PMOS mirror, each side in a well at its source
row = Row(y, ["src_a", "src_b", "mirror", "out1"])
end_a = devices(row, [("pmos", 64, 8, 8, "mirror", "mirror", "src_a")], X0)
tap(row, "ntap1", X0, end_a, "src_a")
start_b = end_a + 6.0
end_b = devices(row, [("pmos", 64, 8, 8, "mirror", "out1", "src_b")], start_b)
tap(row, "ntap1", start_b, end_b, "src_b")
well(X0 - 0.6, y - 0.5, end_a + 0.4, row.height + 0.5)
well(start_b - 0.6, y - 0.5, end_b + 0.4, row.height + 0.5)
y = row.finish() + 0.8

# place the bias diode, tail and cascode-gate sources
SOURCES = {"XMB": (10, 1, "ib1"), "XMV": (20, 2, "vcn")}
UNITS = [["XMT1", "XMT2", "XMT3", "XMT4", "XMT5"], ["XMT6", "XMT7", "XMB", "XMV", "XMT8"],
         ["XMT9", "XMT10", "XMT11", "XMT12", "XMT13"]]
start = y
for names in UNITS:
    row = Row(y, ["vdd", "ib1", "tail", "vcn"])
    sizes = [SOURCES.get(name, (40, 4, "tail")) for name in names]
    end = devices(row, [("pmos", width, 4, fingers, "ib1", drain, "vdd") for width, fingers, drain in sizes], X0)
    tap(row, "ntap1", X0, end, "vdd")
    well_top = row.height
    y = row.finish() + 0.8
well(X0 - 0.6, start - 0.5, end + 0.4, well_top + 0.5)

# place the input pair as quarters, dummies at the row ends
PAIR = {"A": ("pmosHV", 750, 0.6, 75, "inp", "fold_a", "tail"),
        "B": ("pmosHV", 750, 0.6, 75, "inn", "fold_b", "tail"),
        "D": ("pmosHV", 20, 0.6, 2, "tail", "tail", "tail")}
start = y
for pattern in ["DABBAD", "DBAABD"]:
    row = Row(y, ["tail", "fold_a", "fold_b", "inn", "inp"])
    end = devices(row, [PAIR[key] for key in pattern], X0)
    tap(row, "ntap1", X0, end, "tail")
    well_top = row.height
    y = row.finish() + 0.8
well(X0 - 1.0, start - 1.0, end + 1.0, well_top + 0.7, thick=True)

# place PR1 and the reset switches, PMOS in the vcm well
row = Row(y, ["vss", "vcm", "fb1", "vpr", "rstb", "rst", "inn", "inp"])
end = devices(row, [("pmosHV", 0.3, 1.5, 1, "vpr", "inn", "fb1"), ("pmosHV", 30, 0.45, 3, "rstb", "inn", "fb1"),
                    ("pmosHV", 30, 0.45, 3, "rstb", "inp", "vcm"), ("pmosHV", 0.3, 1.5, 1, "vpr", "inp", "vcm")], X0)
tap(row, "ntap1", X0, end, "vcm")
well(X0 - 1.0, y - 1.0, end + 1.0, row.height + 0.7)
start_n = end + 5.0
end_n = devices(row, [("nmosHV", 1, 0.45, 1, "rst", "inn", "fb1"), ("nmosHV", 1, 0.45, 1, "rst", "inp", "vcm")], start_n)
tap(row, "ptap1", start_n, end_n, "vss")
well(X0 - 1.0, y - 1.0, end_n + 1.0, row.height + 0.7, thick=True, nwell=False)
y = row.finish()

# place the capacitor array, rows N P P N N P P N in a dummy ring
ARRAY_Y = y + 9.0
PATTERN = "NPPNNPPN"


def row_y(row):
    return ARRAY_Y + row * ROW_PITCH


def unit_nets(row, column):
    if row in (0, 9) or column in (0, 13):
        return None
    side, centre = PATTERN[row - 1], column in (6, 7)
    if side == "N":
        return "inn", "fb1" if centre and row in (4, 5) else "vin"
    return "inp", "vss" if centre and row in (3, 6) else "vref"


track_reach = {}
for row in range(10):
    for column in range(14):
        x, y = column_x(column), row_y(row)
        place("cmim", x, y, w="25.8u", l="25.8u")
        nets = unit_nets(row, column)
        if nets is None:
            continue
        bottom = nets[1]
        main = bottom in ("vin", "vref")
        track = y - 3.5 if main else y - 1.7
        rect("Metal5", x + 11.4, track - 0.6, x + 14.4, y - 0.5)
        vias(x + 12.9, track, M4, M5, cols=5, rows=2)
        track_reach.setdefault((row, bottom), []).append(x + 12.9)

# run the bottom plate tracks to their trunks
for (row, net), xs in track_reach.items():
    y = row_y(row) - (3.5 if net in ("vin", "vref") else 1.7)
    xs = xs + [trunk_x[net] + 0.5]
    rect("Metal4", min(xs) - 1.3, y - 0.5, max(xs) + 1.3, y + 0.5)
    trunk_tap(net, trunk_x[net] + 0.5, y)

# join the top plates of each row to the inn or inp bus
for row in range(1, 9):
    y = row_y(row)
    for column in range(1, 12):
        rect("TopMetal1", column_x(column) + 25.0, y + 7.6, column_x(column + 1) + 0.8, y + 18.2)
    if PATTERN[row - 1] == "N":
        rect("TopMetal1", X_INN, y + 7.6, column_x(1) + 0.8, y + 18.2)
    else:
        rect("TopMetal1", column_x(12) + 25.0, y + 7.6, X_INP, y + 18.2)
BUS_Y = ARRAY_Y - 6.0
for x in (X_INN, X_INP):
    rect("TopMetal1", x - 1.4, BUS_Y - 1.05, x + 1.4, row_y(8) + 25.5)
    vias(x, BUS_Y, M5, TM1, cols=2, rows=2)
    rect("Metal5", x - 0.5, BUS_Y, x + 0.5, BUS_Y + 0.7)
    trunk_taps["inn" if x == X_INN else "inp"].append(BUS_Y + 0.5)

# tie both plates of each dummy to vss through a tab outside the MIM
for row in range(10):
    for column in range(14):
        if unit_nets(row, column) is not None:
            continue
        x, y = column_x(column), row_y(row)
        if column in (0, 13):
            outside = -1 if column == 0 else 1
            edge = x if column == 0 else x + 25.8
            rect("TopMetal1", edge + outside * 2.6, y + 8.0, edge - outside * 1.0, y + 18.0)
            rect("Metal5", edge + outside * 2.6, y + 8.0, edge + outside * 0.5, y + 18.0)
            vias(edge + outside * 1.8, y + 13.0, M5, TM1, cols=1, rows=3)
        else:
            outside = -1 if row == 0 else 1
            edge = y if row == 0 else y + 25.8
            rect("TopMetal1", x + 8.0, edge + outside * 2.6, x + 18.0, edge - outside * 1.0)
            rect("Metal5", x + 8.0, edge + outside * 2.6, x + 18.0, edge + outside * 0.5)
            vias(x + 13.0, edge + outside * 1.8, M5, TM1, cols=3, rows=1)
for column in range(13):
    for row in (0, 9):
        rect("Metal5", column_x(column) + 26.0, row_y(row) + 8.0, column_x(column + 1) - 0.2, row_y(row) + 18.0)
for row in range(9):
    for column in (0, 13):
        rect("Metal5", column_x(column) + 8.0, row_y(row) + 26.0, column_x(column) + 18.0, row_y(row + 1) - 0.2)
ring_y = row_y(1) + 10.0
rect("Metal5", trunk_x["vss"] + 0.5, ring_y, column_x(0) - 2.5, ring_y + 3.0)
trunk_taps["vss"].append(ring_y + 1.5)

# draw the trunks and their labels
for net, heights in trunk_taps.items():
    x = trunk_x[net] + 0.5
    low, high = min(heights) - 0.6, max(heights) + 0.6
    rect("Metal5", x - 0.5, low, x + 0.5, high)
    label(M5, x, low + 0.3, net, net in PORTS)

layout.write(OUTPUT)
print(f"stage1: {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
