import os
import pya

# -rd cell=trsw draws the switch alone, at -rd series_width in um, into -rd out
CELL = globals().get("cell", "pemrx_core")
SERIES_WIDTH = float(globals().get("series_width", 240))
OUT = globals().get("out", "build/layout/%s.gds" % CELL)
assert CELL in ("pemrx_core", "trsw"), "no drawing for cell %s" % CELL

# switch device contact rings at 240 um of series width, inner sides summed over the four rings
# (the body resistance goes as their inner perimeter), and ring width, in um
RING_LENGTH = 69.92
RING_HEIGHT = 38.14
RING_WIDTH = 2.0
RING_MARGIN = 1.0
SOURCE_BUS = 2.6
DRAIN_BUS = 1.2

SHUNT_WIDTH = 60
MIM_SIDE = 75
# the rfcmim's own guard ring reaches this far beyond its plate
MIM_MARGIN = 5.63
EDGE = 2.0
ROW_GAP = 6.0
CENTRE_GAP = 2.0

# tx arm resistors left to right: name, length, node, quiet end (own driver, other driver or vss);
# the rx arm is drawn as its mirror image, where own and other are the other way round
ARM_RESISTORS = [
    ("rats", 76, "ats", "other"),
    ("rptx", 76, "ptx", "other"),
    ("rgts", 7.5, "gts", "own"),
    ("rgth", 7.5, "gth", "other"),
    ("rdtx", 152, "dtx", "own"),
    ("rdtxlow", 152, "dtx", "vss"),
    ("rstx", 152, "stx", "own"),
    ("rstxlow", 152, "stx", "vss"),
]
RESISTOR_PITCH = 2.3
PLATE_HEIGHT = 61.0

DRIVERS = [
    ("mp1", "pmos", 4, 0.13, 2, "rx_on", "txen", "vdd"),
    ("mn1", "nmos", 2, 0.13, 1, "rx_on", "txen", "vss"),
    ("mp2", "pmos", 4, 0.13, 2, "tx_on", "rx_on", "vdd"),
    ("mn2", "nmos", 2, 0.13, 1, "tx_on", "rx_on", "vss"),
]

# trim buffers, pmos 2u and nmos 1u at minimum length
BUFFER_PMOS = 2
BUFFER_NMOS = 1
DAC_MIM_SIDES = {4: 69, 3: 49, 2: 35, 1: 24, 0: 17}

# lna input device, 80 fingers of 5 um in two halves, for taps within latch-up reach
INPUT = [
    ("m1a", "nmos", 200, 0.13, 40, "casc", "lna_g", "lna_s"),
    ("m1b", "nmos", 200, 0.13, 40, "casc", "lna_g", "lna_s"),
]

# cascode unit
UNIT_WIDTH = 4
UNIT_LENGTH = 0.3

# common-centroid map of the cascode array, point symmetric about the centre unit
# b base, s/d steering to load or supply with the bit after it, x dummy
CASCODE_MAP = [
    "x d4 d3 s4 s4 s2 d4 d4 d3 s4 s4 s1 d3 d4 b s3 s2 d1 d4 d4 b b s3 d2 d4 d4 b b x",
    "x s4 s3 b b d3 s4 s4 s3 b b d2 s4 s0 b d0 s4 d2 b b s3 s4 s4 d3 b b s3 s4 x",
    "x b b d4 d4 d2 s3 b b d4 d4 d1 s2 s3 b d4 d3 s1 s4 s4 d3 d4 d4 s2 s4 s4 d3 d4 x",
]

# bias: pmos mirror 1:1:1:1 and the nmos loop, one unit each, common centroid with dummies
BIAS_PMOS_UNIT = (8, 1.0)
BIAS_PMOS_MAP = ("x p1 p2 p3 p4 p4 p3 p2 p1 p1 p2 p3 p4 p4 p3 p2 p1 "
                 "p1 p2 p3 p4 p4 p3 p2 p1 p1 p2 p3 p4 p4 p3 p2 p1 x")
BIAS_PMOS_NETS = {"p1": ("ngate", "pgate"), "p2": ("pgate", "pgate"), "p3": ("vmir", "pgate"),
                  "p4": ("vcn", "pgate")}
# nmos unit is the input device's finger
BIAS_NMOS_UNIT = (5, 0.13)
BIAS_NMOS_MAP = "x n2 n2 n2 n2 n2 n2 n2 n2 n1 n2 n2 n2 n2 n2 n2 n2 n2 x"
BIAS_NMOS_NETS = {"n1": ("ndiode", "ngate", "vss"), "n2": ("ndrain", "ngate", "nres")}
BIAS_OTHERS = [
    ("mps", "pmos", 0.5, 10, 1, "kick", "vss", "vdd"),
    ("mns", "nmos", 2, 0.13, 1, "kick", "ngate", "kstack"),
    ("mnv", "nmos", 2, 0.13, 1, "kstack", "vcn", "vss"),
    ("mst", "nmos", 1, 0.13, 1, "pgate", "kick", "vss"),
    ("mcn1", "nmos", 2.5, 0.3, 1, "ngate", "vcn", "ndiode"),
    ("mcn2", "nmos", 10, 0.3, 1, "pgate", "vcn", "ndrain"),
    ("mcg", "nmos", 2.5, 0.3, 1, "vcn", "vcn", "ncg"),
    ("mcr", "nmos", 2.5, 0.3, 1, "vmir", "vcas", "vrep"),
    ("mmr", "nmos", 5, 0.13, 1, "vrep", "vmir", "vss"),
    ("moffn", "nmos", 1, 0.13, 1, "ngate", "tx_on", "vss"),
    ("moffp", "pmos", 2, 0.13, 1, "pgate", "rx_on", "vdd"),
    ("moffk", "nmos", 1, 0.13, 1, "kick", "tx_on", "vss"),
    ("moffg", "nmos", 1, 0.13, 1, "vmir", "tx_on", "vss"),
    ("moffc", "nmos", 1, 0.13, 1, "vcn", "tx_on", "vss"),
]
BIAS_RESISTORS = [
    ("r1", "rppd", 2, 14, "vss", "nres"),
    ("rg", "rppd", 1, 30, "vmir", "lna_g"),
    ("rc", "rppd", 1, 13, "vss", "ncg"),
    ("rf", "rppd", 1, 30, "vcn", "vcas"),
    ("rl", "rppd", 1, 30, "vss", "casc"),
]
BIAS_MIMS = [("cd", "cmim", 30, "vmir", "vss"), ("cv", "cmim", 75, "vcas", "vss")]

# transmit driver, w in um and fingers of each device as in its schematic
DRIVER_ENABLE_GATES = {}
for bit in range(3):
    DRIVER_ENABLE_GATES.update({"pe%d" % bit: (1, 1), "pf%d" % bit: (1, 1), "ne%d" % bit: (1, 1), "nf%d" % bit: (1, 1),
                                "pi%d" % bit: (1, 1), "ni%d" % bit: (0.5, 1)})
DRIVER_SEGMENTS = {
    "code0": {"pa": (2.3, 2), "pb": (2.3, 2), "na": (2.08, 2), "nb": (2.08, 2), "pc": (5.64, 4), "nc": (3.02, 2), "pd": (12.96, 4), "nd": (6, 2), "po": (7.8, 2), "no": (5.4, 2)},
    "code1": {"pa": (2.74, 2), "pb": (2.74, 2), "na": (2.5, 2), "nb": (2.5, 2), "pc": (6.88, 4), "nc": (3.66, 2), "pd": (17.2, 5), "nd": (7.95, 3), "po": (15.6, 3), "no": (10.8, 3)},
    "code2": {"pa": (3.24, 2), "pb": (3.24, 2), "na": (2.96, 2), "nb": (2.96, 2), "pc": (7.75, 5), "nc": (4.17, 3), "pd": (20.02, 7), "nd": (9.3, 3), "po": (31.2, 6), "no": (21.6, 6)},
    "base": {"pa": (5.19, 3), "pb": (5.19, 3), "na": (4.68, 3), "nb": (4.68, 3), "pc": (8.7, 5), "nc": (4.68, 3), "pd": (23.38, 7), "nd": (10.8, 3), "po": (62.4, 12), "no": (43.2, 12)},
}
DRIVER_ENABLES = {"code0": "en0", "code1": "en1", "code2": "en2", "base": "tx_on"}
# output tiers from the bottom edge up, segments left to right, with the base segment nearest the drv port;
# then the rows above them, by segment and device
DRIVER_TIERS = [["code1", "base"], ["code0", "code2"]]
DRIVER_ROWS = [
    [("code1", "pa"), ("code1", "pb"), ("code1", "na"), ("code1", "nb"), ("code1", "pc"), ("code1", "nc")],
    [("code0", "pa"), ("code0", "pb"), ("code0", "na"), ("code0", "nb"), ("code0", "pc"), ("code0", "nc")],
    [("enables", name) for name in DRIVER_ENABLE_GATES],
    [("code2", "pa"), ("code2", "pb"), ("code2", "na"), ("code2", "nb"), ("code2", "pc"), ("code2", "nc")],
    [("base", "pa"), ("base", "pb"), ("base", "na"), ("base", "nb"), ("base", "pc"), ("base", "nc")],
]
DRIVER_MIMS = {"code0": 4.28, "code1": 6.16, "code2": 9.06, "base": 16.5}
# drv return resistor, w and l
DRIVER_RETURN = (0.5, 28.8)
# drain ends of the output devices to the bar that joins them, and the bar's height
DRAIN_GAP = 0.4
BAR_HEIGHT = 3.0
DRIVER_RIGHT = -6.0
# half the space between a multi-finger row device's source and drain plates on Metal2: the plates
# are wider than 0.39 um and run side by side for more than 1 um, where Mn.e asks 0.24 um, not Mn.b's 0.21
PLATE_HALF_GAP = 0.12

PORTS = {
    "pemrx_core": "ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub",
    "trsw": "ant tx rxsw tx_on rx_on vss sub",
}[CELL].split()

# wide nets, um
WIDE = {"lna_g": 1, "lna_s": 2, "casc": 2, "lna_d": 2, "vdd": 2, "vss": 2, "sub": 2}
RF = {"lna_g"}

# spines at the left, the switch's nearest
SWITCH_NETS = {"tx_on", "rx_on", "sub"}
TRACK = 0.5
SPACE = 0.6

# cascode node track nearest its devices, lna source track farthest
NEAREST = ["casc"]
FARTHEST = ["lna_s"]

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "psd": (14, 0), "digital": (16, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0), "substrate": (40, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = canvas = layout.create_cell(CELL)
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    canvas.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value / 0.005) * 0.005


def place(pcell, x, y, params, rotation=0, mirror=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    canvas.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))
    return cell


def cuts(cut, lower, upper, x1, y1, x2, y2, size, pitch, lower_margin, upper_margin):
    margin = max(lower_margin, upper_margin)
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    box(lower, x0 - lower_margin, y0 - lower_margin, x0 + (nx - 1) * pitch + size + lower_margin,
        y0 + (ny - 1) * pitch + size + lower_margin)
    box(upper, x0 - upper_margin, y0 - upper_margin, x0 + (nx - 1) * pitch + size + upper_margin,
        y0 + (ny - 1) * pitch + size + upper_margin)


STACK = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]


def via(bottom, top_layer, x, y, width=0.29, height=0.29):
    low = STACK.index(bottom)
    for k in range(low, STACK.index(top_layer)):
        if VIAS[k] == "topvia1":
            w, h = max(width, 1.7), max(height, 1.7)
            cuts("topvia1", STACK[k], STACK[k + 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2,
                 0.42, 0.84, 0.1, 0.42)
        else:
            cuts(VIAS[k], STACK[k], STACK[k + 1], x - width / 2, y - height / 2,
                 x + width / 2, y + height / 2, 0.19, 0.48, 0.05, 0.05)


def width_of(net):
    return WIDE.get(net, TRACK)


def pcell_shapes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    return sorted([p.bbox().to_dtype(layout.dbu) for p in region.merged().each()],
                  key=lambda b: (b.left, b.bottom))


class Row:
    def __init__(self, name, y, digital):
        self.name = name
        self.y = y
        self.x = 0.0
        self.digital = digital
        self.stubs = []
        self.top = y
        self.left = None
        self.wells = []
        self.widest_stub = None
        self.joined = set()

    def stub(self, net, x, y, metal="metal2"):
        self.stubs.append((net, x, y, metal))

    def gap(self, width):
        self.x += width

    def extent(self, x1, x2, y2):
        self.left = x1 if self.left is None else min(self.left, x1)
        self.top = max(self.top, y2)

    def mos(self, kind, width, length, fingers, drain, gate, source):
        finger = width / fingers
        wide = max(width_of(drain), width_of(source)) if fingers > 1 else 0.39
        wide = min(wide, self.widest_stub or wide)
        gate_width = 0.39
        x = self.x + gate_width + 0.4 + wide + 0.4
        y = self.y
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        cell = place(kind, x, y, {"model": model, "w": "%gu" % width, "l": "%gu" % length,
                                  "ng": fingers})
        strips = pcell_shapes(cell, "metal1")
        polys = pcell_shapes(cell, "gatpoly")
        right = strips[-1].right

        # gate bar
        for p in polys:
            box("gatpoly", x + p.left, y - 0.28, x + p.right, y - 0.17)
        box("gatpoly", x + min(polys[0].left, polys[0].center().x - 0.15), y - 0.58,
            x + max(polys[-1].right, polys[-1].center().x + 0.15), y - 0.28)
        for p in polys:
            centre = x + p.center().x
            box("cont", centre - 0.08, y - 0.51, centre + 0.08, y - 0.35)
        gate_x = self.x + gate_width / 2
        box("metal1", gate_x - 0.145, y - 0.56, x + polys[-1].center().x + 0.13, y - 0.30)
        via("metal1", "metal2", gate_x, y - 0.43)
        self.stub(gate, gate_x, y - 0.43)

        # source and drain
        if fingers == 1:
            for strip, net in ((strips[0], source), (strips[1], drain)):
                centre = x + strip.center().x
                box("metal1", centre - 0.145, y + finger - 0.34, centre + 0.145, y + finger)
                via("metal1", "metal2", centre, y + finger - 0.17)
                self.stub(net, centre, y + finger - 0.17)
            end = x + right + 0.4
        else:
            split = finger / 2
            source_x = x - 0.4 - wide / 2
            drain_x = x + right + 0.4 + wide / 2
            box("metal2", source_x - wide / 2, y, x + strips[-1].right if fingers % 2 == 0
                else x + strips[-2].right, y + split - PLATE_HALF_GAP)
            box("metal2", x + strips[1].left, y + split + PLATE_HALF_GAP, drain_x + wide / 2, y + finger)
            for k, strip in enumerate(strips):
                centre = x + strip.center().x
                if k % 2 == 0:
                    low, high = y, y + split - PLATE_HALF_GAP
                else:
                    low, high = y + split + PLATE_HALF_GAP, y + finger
                box("metal1", centre - 0.145, low, centre + 0.145, high)
                cuts("via1", "metal1", "metal2", centre - 0.145, low, centre + 0.145, high,
                     0.19, 0.41, 0.05, 0.05)
            self.stub(source, source_x, y + split / 2, metal="metal2:%g" % wide)
            self.stub(drain, drain_x, y + finger * 0.75, metal="metal2:%g" % wide)
            end = drain_x + wide / 2
        if kind == "pmos":
            self.wells.append((x - 0.31, y - 0.7, x + right + 0.31, y + finger + 0.31))
        self.extent(self.x, end, y + finger)
        self.x = end + 0.6
        return x, right

    def tap(self, kind, net, width=1.0, length=2.0):
        x = self.x
        place(kind, x, self.y, {"w": "%gu" % width, "l": "%gu" % length})
        via("metal1", "metal2", x + width / 2, self.y + length / 2)
        self.stub(net, x + width / 2, self.y + length / 2)
        if kind == "ntap1":
            self.wells.append((x - 0.24, self.y - 0.24, x + width + 0.24, self.y + length + 0.24))
        self.extent(x, x + width, self.y + length)
        self.x = x + width + 0.8

    def resistor(self, kind, width, length, bottom, top_net):
        x = self.x + 1.0
        y = self.y + 0.6
        cell = place(kind, x, y, {"w": "%gu" % width, "l": "%gu" % length, "b": 0})
        pins = sorted(pcell_shapes(cell, "metal1"), key=lambda b: b.bottom)
        low, high = pins[0], pins[-1]
        centre = x + low.center().x
        box("metal1", x - 0.85, y + low.bottom, x + low.right, y + low.top)
        via("metal1", "metal2", x - 0.6, y + low.center().y)
        self.stub(bottom, x - 0.6, y + low.center().y)
        via("metal1", "metal2", centre, y + high.center().y)
        self.stub(top_net, centre, y + high.center().y)
        self.extent(self.x, x + width + 0.2, y + high.top)
        self.x = x + width + 0.8

    def mim(self, kind, side, plus, minus):
        x = self.x + 6.0
        y = self.y + 6.0
        place(kind, x, y, {"w": "%gu" % side, "l": "%gu" % side})
        middle = y + side / 2
        if kind == "rfcmim":
            plus_x, minus_x = x - 4.6, x + side + 4.6
            via("metal4", "topmetal1", plus_x, middle, 1.7, 2.8)
            via("metal4", "metal5", minus_x, middle, 1.7, 2.8)
            right = x + side + 5.63
        else:
            plus_x, minus_x = x - 3.4, x + side + 1.8
            box("topmetal1", plus_x - 0.9, middle - 0.9, x + 1.5, middle + 0.9)
            via("metal4", "topmetal1", plus_x, middle, 1.7, 1.7)
            box("metal5", x + side, middle - 0.9, minus_x + 0.9, middle + 0.9)
            via("metal4", "metal5", minus_x, middle, 1.2, 1.2)
            right = minus_x + 0.9
        self.stub(plus, plus_x, middle, metal="metal4:1.7")
        self.stub(minus, minus_x, middle, metal="metal4:1.7")
        self.extent(self.x, right, y + side + 5.63)
        self.x = right + 3.0


rows = []


def new_row(name, digital):
    y = rows[-1].channel_top + 4.0 if rows else 0.0
    row = Row(name, y, digital)
    rows.append(row)
    return row


def finish(row):
    nets = []
    for net, *_ in row.stubs:
        if net not in nets:
            nets.append(net)
    nets = ([net for net in NEAREST if net in nets]
            + [net for net in nets if net not in NEAREST + FARTHEST]
            + [net for net in FARTHEST if net in nets])
    for x1, y1, x2, y2 in row.wells:
        box("nwell", x1, y1, x2, y2)
    cursor = row.top + 1.5
    row.tracks = {}
    previous = None
    for net in nets:
        if previous in RF or net in RF or "casc" in (previous, net):
            cursor += 2 * SPACE
        row.tracks[net] = cursor + width_of(net) / 2
        cursor += width_of(net) + SPACE
        previous = net
    row.channel_top = cursor
    for net, x, y, metal in row.stubs:
        name, _, wide = metal.partition(":")
        wide = float(wide) if wide else 0.29
        centre = row.tracks[net]
        box(name, x - wide / 2, y, x + wide / 2, centre + width_of(net) / 2)
        via("metal3" if name == "metal4" else name, "metal3" if name == "metal2" else "metal4",
            x, centre, wide, width_of(net))


def row_mos(row, kind, width, length, fingers, drain, gate, source):
    row.mos(kind, width, length, fingers, drain, gate, source)
    if kind == "pmos":
        row.tap("ntap1", "vdd")
        x1, y1, x2, y2 = row.wells.pop()
        x1 = row.wells.pop()[0]
        row.wells.append((x1, y1, x2, max(y2, row.y + 2.31)))


def mos_row(row, devices, tap_every=6):
    for k, (name, kind, width, length, fingers, drain, gate, source) in enumerate(devices):
        if k % tap_every == 0:
            row.tap("ptap1", "vss" if row.digital else "sub")
        row_mos(row, kind, width, length, fingers, drain, gate, source)
    row.tap("ptap1", "vss" if row.digital else "sub")
    finish(row)


def ring(x1, y1, x2, y2):
    w = RING_WIDTH
    across, side = "%gu" % snap(x2 - x1 + 2 * w), "%gu" % snap(y2 - y1)
    place("ptap1", x1 - w, y1 - w, {"w": across, "l": "%gu" % w})
    place("ptap1", x1 - w, y2, {"w": across, "l": "%gu" % w})
    place("ptap1", x1 - w, y1, {"w": "%gu" % w, "l": side})
    place("ptap1", x2, y1, {"w": "%gu" % w, "l": side})


def switch_device(name, width, fingers, source_metal, source_bus, end_strips):
    global canvas
    outer = canvas
    cell = canvas = layout.create_cell(name)
    finger = width / fingers
    device = place("nmos", 0, 0, {"model": "sg13_lv_nmos", "w": "%gu" % width, "l": "0.13u",
                                  "ng": fingers})
    strips = pcell_shapes(device, "metal1")
    polys = pcell_shapes(device, "gatpoly")
    left, right = strips[0].left, strips[-1].right

    # gate bar, contacted at its left end alone so that the source strips can cross it
    gate_x = left - 0.6
    for p in polys:
        box("gatpoly", p.left, -0.28, p.right, -0.17)
    box("gatpoly", gate_x - 0.15, -0.58, polys[-1].right, -0.28)
    box("cont", gate_x - 0.08, -0.51, gate_x + 0.08, -0.35)
    box("metal1", gate_x - 0.145, -0.63, gate_x + 0.145, -0.23)
    via("metal1", "metal2", gate_x, -0.43)

    # source strips down to their bus and drain strips up to theirs, so that the two never overlap;
    # the two end strips carry more junction, so they go to the side named by end_strips
    source = (left, -0.88 - source_bus, right, -0.88)
    drain = (left, finger + 0.5, right, finger + 0.5 + DRAIN_BUS)
    for k, strip in enumerate(strips):
        if (k % 2 == 0) == (end_strips == "source"):
            box("metal1", strip.left, source[3], strip.right, 0)
        else:
            box("metal1", strip.left, finger, strip.right, drain[1])
    box("metal1", *source)
    box("metal1", *drain)
    via("metal1", source_metal, (left + right) / 2, (source[1] + source[3]) / 2, right - left, source_bus)
    via("metal1", "metal5", (left + right) / 2, (drain[1] + drain[3]) / 2, right - left, DRAIN_BUS)

    inner = (gate_x - 0.145 - RING_MARGIN, source[1] - RING_MARGIN, right + RING_MARGIN,
             drain[3] + RING_MARGIN)
    ring(*inner)

    # bias and gate taps, led out across the ring
    reach = RING_WIDTH + 1.0
    taps = {"source": (inner[2] + reach, (source[1] + source[3]) / 2),
            "drain": (inner[2] + reach, (drain[1] + drain[3]) / 2),
            "gate": (inner[0] - reach, -0.43)}
    for net in ("source", "drain"):
        box("metal2", right - 0.5, taps[net][1] - 0.25, taps[net][0], taps[net][1] + 0.25)
    box("metal2", taps["gate"][0], -0.43 - 0.145, gate_x, -0.43 + 0.145)

    canvas = outer
    return {"cell": cell, "inner": inner, "source": source, "drain": drain, "taps": taps,
            "length": right - left}


def moved(trans, x1, y1, x2=None, y2=None):
    if x2 is None:
        p = trans * pya.DPoint(x1, y1)
        return p.x, p.y
    b = trans * pya.DBox(x1, y1, x2, y2)
    return b.left, b.bottom, b.right, b.top


def draw_arm(series_width):
    global canvas
    outer = canvas
    canvas = layout.create_cell("trsw_arm")
    series = switch_device("trsw_series", series_width, 20, "metal5", DRAIN_BUS, "drain")
    shunt = switch_device("trsw_shunt", SHUNT_WIDTH, 6, "topmetal1", SOURCE_BUS, "source")

    # port and shunt mims in the outer column, antenna and return mims in the inner one, and
    # between them the bias channel and the two devices
    x_outer = MIM_MARGIN
    y_low = MIM_MARGIN + EDGE
    y_high = y_low + MIM_SIDE + 2 * MIM_MARGIN + ROW_GAP
    channel = x_outer + MIM_SIDE + MIM_MARGIN + 1.0
    columns = [channel + 0.9 + (k + 1) * RESISTOR_PITCH for k in range(len(ARM_RESISTORS))]
    device_left = columns[-1] + RESISTOR_PITCH + 0.5

    # series device turned so that its source faces the port mim and its drain the antenna mim
    inner = series["inner"]
    series_at = pya.DCplxTrans(1, 270, False, device_left + RING_WIDTH - inner[1],
                               y_low + MIM_SIDE / 2 + series["length"] / 2)
    shunt_inner = shunt["inner"]
    shunt_at = pya.DCplxTrans(1, 90, False, device_left + RING_WIDTH + shunt_inner[3],
                              y_high + MIM_SIDE / 2 - shunt["length"] / 2)
    rings = [moved(series_at, *inner), moved(shunt_at, *shunt_inner)]
    x_inner = max(r[2] for r in rings) + RING_WIDTH + 1.0 + MIM_MARGIN
    for device, at in ((series, series_at), (shunt, shunt_at)):
        canvas.insert(pya.DCellInstArray(device["cell"].cell_index(), at))

    params = {"w": "%gu" % MIM_SIDE, "l": "%gu" % MIM_SIDE}
    place("rfcmim", x_outer + MIM_SIDE, y_low, params, rotation=90)
    place("rfcmim", x_inner + MIM_SIDE, y_low, params, rotation=180, mirror=True)
    place("rfcmim", x_outer, y_high, params)
    place("rfcmim", x_inner, y_high, params)

    # port, from the port mim's top plate to the edge
    middle = x_outer + MIM_SIDE / 2
    box("topmetal1", middle - 10, 0, middle + 10, y_low - 4.0)

    # port node: the port mim's bottom plate, the shunt mim's top plate and the series source
    source = moved(series_at, *series["source"])
    box("metal5", x_outer + MIM_SIDE, source[1], source[2], source[3])
    box("metal5", middle - 10, y_low + MIM_SIDE, middle + 10, y_high - 4.0)
    box("topmetal1", middle - 10, y_high - 6.0, middle + 10, y_high + 2.0)
    via("metal5", "topmetal1", middle, y_high - 5.0, 20, 2)

    # antenna side node: series drain to the antenna mim's bottom plate
    drain = moved(series_at, *series["drain"])
    box("metal5", drain[0], drain[1], x_inner - 3.0, drain[3])

    # shunt drain to the shunt mim's bottom plate, shunt source to the return mim's top plate
    drain = moved(shunt_at, *shunt["drain"])
    box("metal5", x_outer + MIM_SIDE + 3.0, drain[1], drain[2], drain[3])
    source = moved(shunt_at, *shunt["source"])
    box("topmetal1", source[0], source[1], x_inner - 3.0, source[3])

    # bias and gate resistors in the channel, their node ends beside the device taps; a jog that
    # runs farther out turns lower, so that it passes under no nearer resistor
    steps = {"ats": -2.0, "ptx": -1.0, "gts": 1.0, "gth": -1.0, "dtx": 1.0, "stx": 2.0}
    taps = {"ats": (series_at, series["taps"]["drain"]), "ptx": (series_at, series["taps"]["source"]),
            "gts": (series_at, series["taps"]["gate"]), "gth": (shunt_at, shunt["taps"]["gate"]),
            "dtx": (shunt_at, shunt["taps"]["drain"]), "stx": (shunt_at, shunt["taps"]["source"])}
    stubs = []
    tops = []
    lows = []
    for k, (name, length, net, quiet) in enumerate(ARM_RESISTORS):
        at, tap = taps[net]
        x, y = moved(at, *tap)
        turn = y + steps[net]
        pin_x = columns[k] + 0.25
        box("metal2", x - 0.25, min(y, turn) - 0.15, x + 0.25, max(y, turn) + 0.15)
        via("metal2", "metal3", x, turn)
        box("metal3", pin_x - 0.15, turn - 0.15, x, turn + 0.15)
        cell = place("rhigh", columns[k], turn + 0.28, {"w": "0.5u", "l": "%gu" % length, "b": 0})
        pins = sorted(pcell_shapes(cell, "metal1"), key=lambda b: b.bottom)
        via("metal1", "metal3", pin_x, turn)
        box("metal2", pin_x - 0.145, turn - 0.3, pin_x + 0.145, turn + 0.3)
        y = turn + 0.28 + pins[-1].center().y
        via("metal1", "metal2", pin_x, y)
        stubs.append((quiet, pin_x, y))
        tops.append(turn + 0.28 + pins[-1].top)
        lows.append(turn - 0.5)

    # the channel's resistors sit on vss's substrate, so that their bodies do not load sub
    tap_y = max(tops) - 2.0
    place("ptap1", channel + 0.9, tap_y, {"w": "1u", "l": "2u"})
    via("metal1", "metal2", channel + 1.4, tap_y + 1.0)
    stubs.append(("vss", channel + 1.4, tap_y + 1.0))
    box("digital", channel, min(lows), columns[-1] + 1.0, max(tops) + 1.0)

    # vss plate over sub above the outer column, in three fingers since metal1 over 30 um wide
    # needs slits: it holds sub, the bodies' node, against the tx swing, so that less of the swing
    # reaches the rx port side
    plate_bottom = y_high + MIM_SIDE + MIM_MARGIN + 2.0
    plate_top = plate_bottom + PLATE_HEIGHT
    for k in range(3):
        box("metal1", x_outer + k * 24.0, plate_bottom, x_outer + k * 24.0 + 22.0, plate_top - 3.0)
    box("metal1", x_outer, plate_top - 3.0, x_outer + MIM_SIDE, plate_top)
    via("metal1", "metal2", middle, plate_top - 0.5)
    stubs.append(("vss", middle, plate_top - 0.5))

    arm = {"cell": canvas, "stubs": stubs, "top": max(tops) + 1.0,
           "centre": x_inner + MIM_SIDE + MIM_MARGIN + CENTRE_GAP / 2, "port": middle,
           "y_low": y_low, "y_high": y_high, "x_inner": x_inner,
           "rings": [(r[2] - r[0], r[3] - r[1]) for r in rings]}
    canvas = outer
    return arm


def draw_switch(series_width):
    global canvas
    outer = canvas
    cell = canvas = top if CELL == "trsw" else layout.create_cell("trsw")
    arm = draw_arm(series_width)
    centre = arm["centre"]
    arms = {"tx": pya.DCplxTrans(1, 0, False, 0, 0), "rx": pya.DCplxTrans(1, 180, True, 2 * centre, 0)}
    for at in arms.values():
        canvas.insert(pya.DCellInstArray(arm["cell"].cell_index(), at))

    # antenna between the two antenna mims' top plates, and the shunt return plates joined to vss
    x_inner, y_low, y_high = arm["x_inner"], arm["y_low"], arm["y_high"]
    gap = x_inner + MIM_SIDE + 1.3
    box("topmetal1", gap, 0, 2 * centre - gap, y_low + MIM_SIDE / 2)
    vss_top = y_high + MIM_SIDE + MIM_MARGIN + 2.0
    box("metal5", gap, y_high + 10.0, 2 * centre - gap, vss_top + 1.0)
    via("metal2", "metal5", centre, vss_top, 1.0, 1.0)

    # pins
    pins = {"ant": ("topmetal1", centre), "tx": ("topmetal1", arm["port"]),
            "rxsw": ("topmetal1", 2 * centre - arm["port"])}
    for net, (name, x) in pins.items():
        canvas.shapes(layer[name]).insert(pya.DText(net, x, 1.0))

    # quiet ends up to the tracks
    row = Row("switch", 0.0, False)
    row.top = arm["top"]
    drivers = {"tx": {"own": "tx_on", "other": "rx_on", "vss": "vss"},
               "rx": {"own": "rx_on", "other": "tx_on", "vss": "vss"}}
    for side, at in arms.items():
        for quiet, x, y in arm["stubs"]:
            x, y = moved(at, x, y)
            row.stub(drivers[side][quiet], x, y)
    row.stub("vss", centre, vss_top)
    place("ptap1", centre + 4.0, vss_top, {"w": "1u", "l": "2u"})
    via("metal1", "metal2", centre + 4.5, vss_top + 1.0)
    row.stub("sub", centre + 4.5, vss_top + 1.0)
    finish(row)
    for net, centre_y in row.tracks.items():
        xs = [x for n, x, y, m in row.stubs if n == net]
        box("metal3", 0, centre_y - width_of(net) / 2, max(xs) + 0.5, centre_y + width_of(net) / 2)

    canvas = outer
    return {"cell": cell, "row": row, "pins": pins,
            "ring_length": 2 * sum(r[0] for r in arm["rings"]),
            "ring_height": 2 * sum(r[1] for r in arm["rings"])}


def driver_devices():
    topology = {}
    for bit in range(3):
        nand, stack, enable = "en%d_n" % bit, "en%d_s" % bit, "en%d" % bit
        topology.update({
            ("enables", "pe%d" % bit): ("pmos", nand, "txp%d" % bit, "vdd"),
            ("enables", "pf%d" % bit): ("pmos", nand, "tx_on", "vdd"),
            ("enables", "ne%d" % bit): ("nmos", nand, "txp%d" % bit, stack),
            ("enables", "nf%d" % bit): ("nmos", stack, "tx_on", "vss"),
            ("enables", "pi%d" % bit): ("pmos", enable, nand, "vdd"),
            ("enables", "ni%d" % bit): ("nmos", enable, nand, "vss"),
        })
    for segment, enable in DRIVER_ENABLES.items():
        nand, stack, drive, gate, out = ("%s_%s" % (segment, net)
                                         for net in ("nand", "stack", "drive", "gate", "out"))
        topology.update({
            (segment, "pa"): ("pmos", nand, "lo", "vdd"),
            (segment, "pb"): ("pmos", nand, enable, "vdd"),
            (segment, "na"): ("nmos", nand, "lo", stack),
            (segment, "nb"): ("nmos", stack, enable, "vss"),
            (segment, "pc"): ("pmos", drive, nand, "vdd"),
            (segment, "nc"): ("nmos", drive, nand, "vss"),
            (segment, "pd"): ("pmos", gate, drive, "vdd"),
            (segment, "nd"): ("nmos", gate, drive, "vss"),
            (segment, "po"): ("pmos", out, gate, "vdd"),
            (segment, "no"): ("nmos", out, gate, "vss"),
        })
    sizes = {("enables", name): size for name, size in DRIVER_ENABLE_GATES.items()}
    for segment, table in DRIVER_SEGMENTS.items():
        sizes.update({(segment, name): size for name, size in table.items()})
    return {key: (kind, sizes[key][0], 0.13, sizes[key][1], drain, gate, source)
            for key, (kind, drain, gate, source) in topology.items()}


def output_cell(kind, width, fingers):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return layout.create_cell(kind, "SG13_dev", {"model": model, "w": "%gu" % width, "l": "0.13u",
                                                "ng": fingers})


def output_device(kind, width, fingers, x, edge, sign, gate_x):
    # the drain side faces the output bar at edge; sign 1 puts the device below the bar, -1 above it
    def at(u):
        return edge - sign * u

    def ubox(name, x1, u1, x2, u2):
        box(name, x1, at(u1), x2, at(u2))

    cell = output_cell(kind, width, fingers)
    strips = pcell_shapes(cell, "metal1")
    polys = pcell_shapes(cell, "gatpoly")
    finger = strips[0].top
    canvas.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, sign < 0, x, at(finger))))

    # gate bar on the far side, contacted on every finger
    for p in polys:
        ubox("gatpoly", x + p.left, finger + 0.17, x + p.right, finger + 0.28)
    ubox("gatpoly", x + min(polys[0].left, polys[0].center().x - 0.15), finger + 0.28,
         x + max(polys[-1].right, polys[-1].center().x + 0.15), finger + 0.58)
    for p in polys:
        centre = x + p.center().x
        ubox("cont", centre - 0.08, finger + 0.35, centre + 0.08, finger + 0.51)
    ubox("metal1", gate_x - 0.145, finger + 0.30, x + polys[-1].center().x + 0.13, finger + 0.56)
    via("metal1", "metal2", gate_x, at(finger + 0.43))

    # sources through a plate up to the supply rail, drains out across the gap into the bar
    low, high = sorted((at(0), at(finger)))
    for k, strip in enumerate(strips):
        centre = x + strip.center().x
        if k % 2 == 0:
            ubox("metal1", centre - 0.145, 0, centre + 0.145, finger)
            cuts("via1", "metal1", "metal2", centre - 0.145, low, centre + 0.145, high,
                 0.19, 0.41, 0.05, 0.05)
            source_right = centre + 0.145
        else:
            ubox("metal1", centre - 0.145, -DRAIN_GAP - BAR_HEIGHT, centre + 0.145, finger)
    source_left = x + strips[0].center().x - 0.145
    box("metal2", source_left, low, source_right, high)
    via("metal2", "metal3", (source_left + source_right) / 2, (low + high) / 2,
        source_right - source_left, finger - 0.1)
    return {"right": x + strips[-1].right, "span": (source_left, x + strips[-1].center().x + 0.145),
            "gate_y": at(finger + 0.43), "finger": finger}


def body_tap(kind, x, edge, sign, length=1.6):
    y = edge - length if sign > 0 else edge
    place(kind, x, y, {"w": "1u", "l": "%gu" % length})
    via("metal1", "metal3", x + 0.5, y + length / 2, 0.8, length - 0.6)
    return x + 1.0


def output_tier(segments, bottom, devices, vss_from, channel):
    mim_top = bottom + max(DRIVER_MIMS[segment] for segment in segments)
    finger_n, finger_p = (max(devices[segment, name][1] / devices[segment, name][3] for segment in segments)
                          for name in ("no", "po"))
    edge_n = mim_top + 2.7 + finger_n
    edge_p = edge_n + 2 * DRAIN_GAP + BAR_HEIGHT
    bar = (edge_n + DRAIN_GAP, edge_p - DRAIN_GAP)

    # final inverters over the output stage, with a gap for each segment's gate line; a column is
    # widened where its output devices or its mim need more than the row
    gates = Row("driver gates", edge_p + 4.7 + finger_p, True)
    gates.widest_stub = 1.0
    gates.gap(channel)
    gates.tap("ptap1", "vss")
    columns = {}
    for segment in segments:
        columns[segment] = gates.x + 0.3
        gates.gap(3.0 if segment == segments[-1] else 0.9)
        for name in ("pd", "nd"):
            row_mos(gates, *devices[segment, name])
        gates.tap("ptap1", "vss")
        outputs = [output_cell(*devices[segment, name][:2], devices[segment, name][3]) for name in ("no", "po")]
        right = max(pcell_shapes(cell, "metal1")[-1].right for cell in outputs)
        gates.x = max(gates.x, columns[segment] + 2.5 + max(right, DRIVER_MIMS[segment] - 1.0) + 0.8)

    # output stage, nmos below the segment outputs and pmos mirrored above them, a column each
    body_tap("ptap1", 0.5, edge_n, 1)
    assert vss_from is None or vss_from < edge_n - 3.0
    gates.stub("vss", 1.0, edge_n - 0.8 if vss_from is None else vss_from, metal="metal2:2")
    bars = []
    heights = []
    taps = {}
    for k, segment in enumerate(segments):
        gate_x = columns[segment]
        # the gate strap passes over the column's taps, so a tap is no taller than its device
        kind, width, length, fingers = devices[segment, "no"][:4]
        nmos = output_device(kind, width, fingers, gate_x + 2.5, edge_n, 1, gate_x)
        body_tap("ptap1", gate_x + 0.5, edge_n, 1, min(1.6, nmos["finger"] + 0.1))
        kind, width, length, fingers = devices[segment, "po"][:4]
        pmos = output_device(kind, width, fingers, gate_x + 2.5, edge_p, -1, gate_x)
        taps[segment] = min(1.6, pmos["finger"] + 0.1)
        body_tap("ntap1", gate_x + 0.5, edge_p, -1, taps[segment])
        if k + 1 < len(segments):
            assert max(nmos["right"], pmos["right"]) + 0.8 < columns[segments[k + 1]], segment
        gates.stub("%s_gate" % segment, gate_x, nmos["gate_y"])
        left = min(nmos["span"][0], pmos["span"][0])
        right = max(nmos["span"][1], pmos["span"][1])
        box("metal1", left, bar[0], right, bar[1])
        via("metal1", "metal3", (left + right) / 2, (bar[0] + bar[1]) / 2, right - left, BAR_HEIGHT)
        via("metal3", "metal5", (left + right) / 2, (bar[0] + bar[1]) / 2, right - left, BAR_HEIGHT)
        bars.append((left, right))
        heights.append(pmos["finger"])
    vss_end = body_tap("ptap1", nmos["right"] + 0.6, edge_n, 1)
    vdd_end = body_tap("ntap1", max(pmos["right"] + 0.6, gates.x - 0.3), edge_p, -1)
    gates.stub("vdd", columns[segments[-1]] + 1.0, edge_p + taps[segments[-1]] / 2, metal="metal2:1")
    gates.stub("vdd", vdd_end - 0.5, edge_p + 0.8, metal="metal2:1")
    box("metal3", 0.5, edge_n - 1.6, vss_end, edge_n - 0.05)
    box("metal3", columns[segments[0]] + 0.5, edge_p + 0.05, vdd_end, edge_p + 1.6)
    box("nwell", columns[segments[0]] + 0.26, edge_p - 0.31, vdd_end + 0.24, edge_p + max(heights) + 0.7)
    if vss_from is not None:
        finish(gates)

    # segment mims under their columns, bottom plates up to the outputs on metal5
    plates = {}
    plate_right = 2.4
    for segment, (left, right) in zip(segments, bars):
        side = DRIVER_MIMS[segment]
        x = max((left + right) / 2 - side / 2, plate_right + 1.2)
        cell = place("cmim", x, mim_top - side, {"w": "%gu" % side, "l": "%gu" % side})
        assert min(right, x + side + 0.6) - max(left, x - 0.6) > 0.5, segment
        box("metal5", max(left, x - 0.6), mim_top, min(right, x + side + 0.6), bar[1])
        plate = pcell_shapes(cell, "topmetal1")[0]
        plates[segment] = pya.DBox(x + plate.left, mim_top - side + plate.bottom, x + plate.right,
                                   mim_top - side + plate.top)
        plate_right = x + side + 0.6
    return gates, plates


def draw_driver():
    global canvas
    outer = canvas
    canvas = layout.create_cell("txdrv")
    devices = driver_devices()
    strap_top = 3.0

    # drv return along the strap under it, from the vss line at the left of the lowest stage
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % DRIVER_RETURN[0], "l": "%gu" % DRIVER_RETURN[1],
                                                  "b": 0})
    pins = sorted(pcell_shapes(cell, "metal1"), key=lambda b: b.bottom)
    at = pya.DCplxTrans(1, 270, False, 1.0 - pins[0].center().y, 1.75)
    canvas.insert(pya.DCellInstArray(cell.cell_index(), at))
    low, high = at * pins[0].center(), at * pins[-1].center()
    via("metal1", "metal2", low.x, low.y)
    via("metal1", "topmetal1", high.x, high.y)
    for name in ("metal2", "metal3", "metal4"):
        box(name, high.x - 0.25, high.y - 0.25, high.x + 0.25, high.y + 0.25)
    vss_from = low.y

    # output tiers, each with its mims below it and its final inverters above it; a tier's supplies and
    # inputs rise to the next tier's row in a channel at the left, so that no spine reaches down across a
    # tier's metal4
    joins = [("vss", 1.0, 2.0), ("vdd", 3.1, 1.0)]
    for segments in DRIVER_TIERS[:-1]:
        for segment in segments:
            joins.append(("%s_drive" % segment, joins[-1][1] + 0.8 + (joins[-1][2] - 0.3) / 2, 0.3))
    channel = joins[-1][1] + joins[-1][2] / 2 + 0.6
    driver_rows = []
    plates = []
    bottom = strap_top + 1.2
    for segments in DRIVER_TIERS:
        gates, tier = output_tier(segments, bottom, devices, vss_from, channel)
        if driver_rows:
            below = driver_rows[-1]
            for net, x, wide in joins:
                y = below.tracks[net]
                via("metal2", "metal3", x, y, wide, width_of(net))
                below.stub(net, x, y, metal="metal2:%g" % wide)
                below.joined.add(net)
                gates.stub(net, x, y, metal="metal2:%g" % wide)
            finish(gates)
        driver_rows.append(gates)
        plates.append(tier)
        bottom = gates.channel_top + 2.0
        vss_from = None

    # top plates of the lowest tier down to the drv strap on the bottom edge, those of the tiers above
    # down onto the lowest tier's plate that they overlap most, or across to it just above the plates
    lowest = list(plates[0].values())
    for plate in lowest:
        box("topmetal1", plate.left, 0, plate.right, plate.bottom + 1.0)
    for tier in plates[1:]:
        for plate in tier.values():
            below = max(lowest, key=lambda b: min(b.right, plate.right) - max(b.left, plate.left))
            left, right = max(below.left, plate.left), min(below.right, plate.right)
            if right - left > 1.64:
                box("topmetal1", left, below.top - 1.0, right, plate.bottom + 1.0)
                continue
            ledge = max(b.top for b in lowest) + 2.0
            leg = min(plate.width(), 3.0)
            below = min(lowest, key=lambda b: abs(b.center().x - plate.center().x))
            landing = min(below.width(), 3.0)
            land = below.left if below.center().x < plate.center().x else below.right - landing
            box("topmetal1", plate.left, ledge, plate.left + leg, plate.bottom + 1.0)
            box("topmetal1", min(plate.left, land), ledge, max(plate.left + leg, land + landing), ledge + 2.0)
            box("topmetal1", land, below.top - 1.0, land + landing, ledge + 2.0)
    assert high.x + 1.0 < max(plate.right for plate in lowest)
    box("topmetal1", 0, 0, max(plate.right for plate in lowest), strap_top)

    # nand gates and the first inverters, and the enable gates
    for line in DRIVER_ROWS:
        row = Row("driver", driver_rows[-1].channel_top + 4.0, True)
        row.widest_stub = 1.0
        mos_row(row, [(name,) + devices[segment, name] for segment, name in line], tap_every=4)
        driver_rows.append(row)

    bounds = canvas.dbbox()
    box("digital", bounds.left - 1.0, 0, bounds.right + 1.0, bounds.top + 1.0)
    cell = canvas
    canvas = outer
    return cell, driver_rows, plates[0][DRIVER_TIERS[0][-1]].center().x


switch = draw_switch(SERIES_WIDTH)
ring_length, ring_height = switch["ring_length"], switch["ring_height"]
if SERIES_WIDTH == 240:
    assert abs(ring_length - RING_LENGTH) < 0.01 and abs(ring_height - RING_HEIGHT) < 0.01, \
        "rings drawn %.3f x %.3f um" % (ring_length, ring_height)
ring_tap_area = 2 * RING_WIDTH * (ring_length + ring_height + 8 * RING_WIDTH)
rows.append(switch["row"])

if CELL == "pemrx_core":
    top.insert(pya.DCellInstArray(switch["cell"].cell_index(), pya.DTrans()))
    for net, (name, x) in switch["pins"].items():
        top.shapes(layer[name]).insert(pya.DText(net, x, 1.0))
    digital_bottom = rows[-1].channel_top + 2.0

    # drivers and trim buffers
    buffers = []
    for bit in range(4, -1, -1):
        buffers += [
            ("pb%d" % bit, "pmos", BUFFER_PMOS, 0.13, 1, "selb%d" % bit, "trim%d" % bit, "vcas"),
            ("nb%d" % bit, "nmos", BUFFER_NMOS, 0.13, 1, "selb%d" % bit, "trim%d" % bit, "vss"),
            ("ps%d" % bit, "pmos", BUFFER_PMOS, 0.13, 1, "sel%d" % bit, "selb%d" % bit, "vcas"),
            ("ns%d" % bit, "nmos", BUFFER_NMOS, 0.13, 1, "sel%d" % bit, "selb%d" % bit, "vss"),
        ]
    mos_row(new_row("logic", True), DRIVERS + buffers)

    # trim bypass mims
    for bits in ((4, 3), (2, 1, 0)):
        row = new_row("dac mims", True)
        for bit in bits:
            row.mim("cmim", DAC_MIM_SIDES[bit], "selb%d" % bit, "vss")
            row.mim("cmim", DAC_MIM_SIDES[bit], "sel%d" % bit, "vss")
        if bit == 0:
            for name, kind, side, plus, minus in BIAS_MIMS:
                row.mim(kind, side, plus, minus)
        finish(row)

    # bias mirror
    units = []
    for unit in BIAS_PMOS_MAP.split():
        drain, gate = BIAS_PMOS_NETS.get(unit, ("vdd", "vdd"))
        units.append((unit, "pmos", BIAS_PMOS_UNIT[0], BIAS_PMOS_UNIT[1], 1, drain, gate, "vdd"))
    mos_row(new_row("bias pmos", True), units, tap_every=8)

    units = []
    for unit in BIAS_NMOS_MAP.split():
        drain, gate, source = BIAS_NMOS_NETS.get(unit, ("vss", "vss", "vss"))
        units.append((unit, "nmos", BIAS_NMOS_UNIT[0], BIAS_NMOS_UNIT[1], 1, drain, gate, source))
    mos_row(new_row("bias nmos", True), units + BIAS_OTHERS, tap_every=8)

    row = new_row("bias resistors", True)
    for name, kind, width, length, bottom, top_net in BIAS_RESISTORS:
        row.resistor(kind, width, length, bottom, top_net)
    row.tap("ptap1", "vss")
    finish(row)

    # lna input device
    mos_row(new_row("input", True), INPUT, tap_every=1)

    # cascode array
    unit_nets = {"b": ("lna_d", "vcas"), "x": ("vss", "vss")}
    for bit in range(5):
        unit_nets["s%d" % bit] = ("lna_d", "sel%d" % bit)
        unit_nets["d%d" % bit] = ("vdd", "selb%d" % bit)
    for line in CASCODE_MAP:
        devices = []
        for unit in line.split():
            drain, gate = unit_nets[unit]
            source = "vss" if unit == "x" else "casc"
            devices.append((unit, "nmos", UNIT_WIDTH, UNIT_LENGTH, 1, drain, gate, source))
        mos_row(new_row("cascodes", True), devices, tap_every=8)

    box("digital", -3.0, digital_bottom, max(r.x for r in rows) + 3.0, rows[-1].channel_top + 1.0)

    # transmit driver in the corner left of the tx port, its drv port on the bottom edge
    driver, driver_rows, port_x = draw_driver()
    shift = DRIVER_RIGHT - driver.dbbox().right
    top.insert(pya.DCellInstArray(driver.cell_index(), pya.DTrans(pya.DVector(shift, 0))))
    for row in driver_rows:
        row.stubs = [(net, x + shift, y, metal) for net, x, y, metal in row.stubs]
        rows.append(row)
    top.shapes(layer["topmetal1"]).insert(pya.DText("drv", port_x + shift, 1.0))

# spines; a net of the driver's rows alone takes the column of a spine that starts above the driver,
# the one nearest its devices
rows_of = {}
for row in rows:
    for net in row.tracks:
        if net not in row.joined:
            rows_of.setdefault(net, []).append(row)
order = [net for net in sorted(rows_of, key=lambda n: (n not in SWITCH_NETS, n not in PORTS,
                                                      PORTS.index(n) if n in PORTS else 0, n))
         if len(rows_of[net]) > 1 or net in PORTS]
lower = [net for net in order if all(row.name.startswith("driver") for row in rows_of[net])]
cursor = -8.0
spines = {}
for net in order:
    if net not in lower:
        spines[net] = cursor - width_of(net) / 2
        cursor -= width_of(net) + SPACE + (1.4 if net in RF else 0.4)
if lower:
    driver_top = max(row.channel_top for row in rows if row.name.startswith("driver"))
    free = [x for net, x in spines.items() if width_of(net) == TRACK and net not in RF
            and min(row.tracks[net] for row in rows_of[net]) > driver_top + 5.0]
for net in lower:
    xs = [x for row in rows_of[net] for n, x, y, m in row.stubs if n == net]
    if free and width_of(net) == TRACK:
        spines[net] = min(free, key=lambda x: abs(x - sum(xs) / len(xs)))
        free.remove(spines[net])
    else:
        spines[net] = cursor - width_of(net) / 2
        cursor -= width_of(net) + SPACE + 0.4

for row in rows:
    for net, centre in row.tracks.items():
        xs = [x for n, x, y, m in row.stubs if n == net]
        wide = max([float(m.partition(":")[2] or 0.29) for n, x, y, m in row.stubs if n == net])
        ends = xs + [spines[net]] if net in spines and net not in row.joined else xs
        box("metal3", min(ends) - max(wide, width_of(net)) / 2, centre - width_of(net) / 2,
            max(ends) + max(wide, width_of(net)) / 2, centre + width_of(net) / 2)
        if net in spines and net not in row.joined:
            via("metal3", "metal4", spines[net], centre, width_of(net), width_of(net))

for net, x in spines.items():
    ys = [row.tracks[net] for row in rows_of[net]]
    half = width_of(net) / 2
    box("metal4", x - half, min(ys) - half, x + half, max(ys) + half + (3.0 if net in PORTS else 0))
    if net in PORTS:
        top.shapes(layer["metal4"]).insert(pya.DText(net, x, max(ys) + half + 1.5))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bounds = top.dbbox()
if CELL == "trsw":
    print("trsw ring inner %.2f x %.2f um" % (ring_length, ring_height))
else:
    print("pemrx_core %.1f x %.1f um, %.0f um2, ring inner %.2f x %.2f um, width %.2f um, taps %.1f um2"
          % (bounds.width(), bounds.height(), bounds.area(), ring_length, ring_height, RING_WIDTH,
             ring_tap_area))
