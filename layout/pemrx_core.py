import math
import os
import pya

# -rd cell=trsw draws the switch alone, at -rd series_width in um, into -rd out
CELL = globals().get("cell", "pemrx_core")
SERIES_WIDTH = float(globals().get("series_width", 240))
OUT = globals().get("out", "build/layout/%s.gds" % CELL)
assert CELL in ("pemrx_core", "trsw"), "no drawing for cell %s" % CELL

# switch contact ring at 240 um of series width, inner sides and width in um, tap area in um2
RING_LENGTH = 50.0
RING_HEIGHT = 15.0
RING_WIDTH = 2.0

# mos: name, model, total width, length, fingers, drain, gate, source
SWITCH = [
    ("mts", "nmos", SERIES_WIDTH, 0.13, 20, "ats", "gts", "ptx"),
    ("mth", "nmos", 60, 0.13, 6, "dtx", "gth", "stx"),
    ("mrs", "nmos", SERIES_WIDTH, 0.13, 20, "ars", "grs", "prx"),
    ("mrh", "nmos", 60, 0.13, 6, "drx", "grh", "srx"),
]

# resistors: name, kind, width, length, bottom, top
SWITCH_RESISTORS = [
    ("rgts", "rhigh", 0.5, 7.5, "tx_on", "gts"),
    ("rgth", "rhigh", 0.5, 7.5, "rx_on", "gth"),
    ("rgrs", "rhigh", 0.5, 7.5, "rx_on", "grs"),
    ("rgrh", "rhigh", 0.5, 7.5, "tx_on", "grh"),
    ("rats", "rhigh", 0.5, 76, "rx_on", "ats"),
    ("rptx", "rhigh", 0.5, 76, "rx_on", "ptx"),
    ("rdtx", "rhigh", 0.5, 152, "tx_on", "dtx"),
    ("rdtxlow", "rhigh", 0.5, 152, "vss", "dtx"),
    ("rstx", "rhigh", 0.5, 152, "tx_on", "stx"),
    ("rstxlow", "rhigh", 0.5, 152, "vss", "stx"),
    ("rars", "rhigh", 0.5, 76, "tx_on", "ars"),
    ("rprx", "rhigh", 0.5, 76, "tx_on", "prx"),
    ("rdrx", "rhigh", 0.5, 152, "rx_on", "drx"),
    ("rdrxlow", "rhigh", 0.5, 152, "vss", "drx"),
    ("rsrx", "rhigh", 0.5, 152, "rx_on", "srx"),
    ("rsrxlow", "rhigh", 0.5, 152, "vss", "srx"),
]

# mims: name, kind, side, top plate, bottom plate
SWITCH_MIMS_TX = [
    ("cta", "rfcmim", 70, "ant", "ats"),
    ("ctp", "rfcmim", 70, "ptx", "tx"),
    ("ctd", "rfcmim", 70, "ptx", "dtx"),
    ("cts", "rfcmim", 70, "stx", "vss"),
]
SWITCH_MIMS_RX = [
    ("cra", "rfcmim", 70, "ant", "ars"),
    ("crp", "rfcmim", 70, "prx", "rxsw"),
    ("crd", "rfcmim", 70, "prx", "drx"),
    ("crs", "rfcmim", 70, "srx", "vss"),
]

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

# bias: pmos mirror 1:1:1 and the nmos loop, one unit each, common centroid with dummies
BIAS_PMOS_UNIT = (4, 1.0)
BIAS_PMOS_MAP = ("x p1 p2 p3 p3 p2 p1 p1 p2 p3 p3 p2 p1 "
                 "p1 p2 p3 p3 p2 p1 p1 p2 p3 p3 p2 p1 x")
BIAS_PMOS_NETS = {"p1": ("ngate", "pgate"), "p2": ("pgate", "pgate"), "p3": ("vmir", "pgate")}
# nmos unit is the input device's finger
BIAS_NMOS_UNIT = (5, 0.13)
BIAS_NMOS_MAP = "x n2 n2 n2 n2 n2 n2 n2 n2 n1 n2 n2 n2 n2 n2 n2 n2 n2 x"
BIAS_NMOS_NETS = {"n1": ("ngate", "ngate", "vss"), "n2": ("pgate", "ngate", "nres")}
BIAS_OTHERS = [
    ("mps", "pmos", 0.5, 10, 1, "kick", "vss", "vdd"),
    ("mns", "nmos", 2, 0.13, 1, "kick", "ngate", "vss"),
    ("mst", "nmos", 1, 0.13, 1, "pgate", "kick", "vss"),
    ("mmr", "nmos", 5, 0.13, 1, "vmir", "vmir", "vss"),
]
BIAS_RESISTORS = [
    ("r1", "rppd", 2, 14, "vss", "nres"),
    ("rg", "rppd", 1, 30, "vmir", "lna_g"),
]
BIAS_MIMS = [("cd", "cmim", 30, "vmir", "vss")]

PORTS = {
    "pemrx_core": "ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 vdd vss sub",
    "trsw": "ant tx rxsw tx_on rx_on vss sub",
}[CELL].split()

# wide nets, um
WIDE = {"ant": 1, "tx": 1, "rxsw": 1, "ats": 1, "ptx": 1, "ars": 1, "prx": 1,
        "dtx": 1, "stx": 1, "drx": 1, "srx": 1, "lna_g": 1, "lna_s": 2, "casc": 2,
        "lna_d": 2, "vdd": 2, "vss": 2, "sub": 2}
RF = {"ant", "tx", "rxsw", "ats", "ptx", "ars", "prx", "dtx", "stx", "drx", "srx", "lna_g"}

# spines at the left, the switch's nearest, so its tracks stay short
SWITCH_NETS = {"ant", "tx", "rxsw", "ats", "ptx", "ars", "prx", "dtx", "stx", "drx", "srx",
             "gts", "gth", "grs", "grh", "tx_on", "rx_on", "sub"}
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
top = layout.create_cell(CELL)
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value / 0.005) * 0.005


def place(pcell, x, y, params, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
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
        gate_width = 0.39
        # strips over 6 um wide need 0.6 um to their neighbours (M2.f)
        wide_strips = fingers > 1 and finger / 2 > 6.105
        x = self.x + gate_width + (0.6 if wide_strips else 0.4) + wide + 0.4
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
            half_gap = 0.3 if wide_strips else 0.105
            source_x = x - 0.4 - wide / 2
            drain_x = x + right + 0.4 + wide / 2
            box("metal2", source_x - wide / 2, y, x + strips[-1].right if fingers % 2 == 0
                else x + strips[-2].right, y + split - half_gap)
            box("metal2", x + strips[1].left, y + split + half_gap, drain_x + wide / 2, y + finger)
            for k, strip in enumerate(strips):
                centre = x + strip.center().x
                if k % 2 == 0:
                    low, high = y, y + split - half_gap
                else:
                    low, high = y + split + half_gap, y + finger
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


def mos_row(row, devices, tap_every=6):
    for k, (name, kind, width, length, fingers, drain, gate, source) in enumerate(devices):
        if k % tap_every == 0:
            row.tap("ptap1", "vss" if row.digital else "sub")
        row.mos(kind, width, length, fingers, drain, gate, source)
        if kind == "pmos":
            row.tap("ntap1", "vdd")
            x1, y1, x2, y2 = row.wells.pop()
            x1 = row.wells.pop()[0]
            row.wells.append((x1, y1, x2, max(y2, row.y + 2.31)))
    row.tap("ptap1", "vss" if row.digital else "sub")
    finish(row)


# switch resistors, below the switch so that its spines to the mims stay short
row = new_row("resistors", False)
for name, kind, width, length, bottom, top_net in SWITCH_RESISTORS:
    row.resistor(kind, width, length, bottom, top_net)
finish(row)

# switch in its contact ring
row = new_row("switch", False)
row.gap(RING_WIDTH + 1.0)
row.y += RING_WIDTH + 1.5
for name, kind, width, length, fingers, drain, gate, source in SWITCH:
    row.mos(kind, width, length, fingers, drain, gate, source)
    row.gap(1.0)
ring_x, ring_y = 0.0, row.y - RING_WIDTH - 1.5

# wider series fingers than 12 um grow the ring
ring_length = max(RING_LENGTH, math.ceil(row.x + 0.5 - RING_WIDTH))
ring_height = max(RING_HEIGHT, math.ceil(row.top + 1.0 - ring_y - RING_WIDTH))
ring_tap_area = 2 * RING_WIDTH * (ring_length + ring_height + 2 * RING_WIDTH)
outer_x, outer_y = ring_length + 2 * RING_WIDTH, ring_height + 2 * RING_WIDTH
place("ptap1", ring_x, ring_y, {"w": "%gu" % outer_x, "l": "%gu" % RING_WIDTH})
place("ptap1", ring_x, ring_y + outer_y - RING_WIDTH, {"w": "%gu" % outer_x, "l": "%gu" % RING_WIDTH})
place("ptap1", ring_x, ring_y + RING_WIDTH, {"w": "%gu" % RING_WIDTH, "l": "%gu" % ring_height})
place("ptap1", ring_x + outer_x - RING_WIDTH, ring_y + RING_WIDTH,
      {"w": "%gu" % RING_WIDTH, "l": "%gu" % ring_height})
via("metal1", "metal2", outer_x - RING_WIDTH / 2, ring_y + outer_y - RING_WIDTH / 2)
row.stub("sub", outer_x - RING_WIDTH / 2, ring_y + outer_y - RING_WIDTH / 2)
row.extent(0, outer_x, ring_y + outer_y)
finish(row)

# switch mims
for arm in (SWITCH_MIMS_TX, SWITCH_MIMS_RX):
    row = new_row("mims", False)
    for name, kind, side, plus, minus in arm:
        row.mim(kind, side, plus, minus)
    finish(row)

if CELL == "pemrx_core":
    digital_bottom = rows[-1].channel_top + 2.0

    # drivers and trim buffers
    buffers = []
    for bit in range(4, -1, -1):
        buffers += [
            ("pb%d" % bit, "pmos", BUFFER_PMOS, 0.13, 1, "selb%d" % bit, "trim%d" % bit, "vdd"),
            ("nb%d" % bit, "nmos", BUFFER_NMOS, 0.13, 1, "selb%d" % bit, "trim%d" % bit, "vss"),
            ("ps%d" % bit, "pmos", BUFFER_PMOS, 0.13, 1, "sel%d" % bit, "selb%d" % bit, "vdd"),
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
    unit_nets = {"b": ("lna_d", "vdd"), "x": ("vss", "vss")}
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

# spines
rows_of = {}
for row in rows:
    for net in row.tracks:
        rows_of.setdefault(net, []).append(row)
cursor = -8.0
spines = {}
for net in sorted(rows_of, key=lambda n: (n not in SWITCH_NETS, n not in PORTS,
                                          PORTS.index(n) if n in PORTS else 0, n)):
    if len(rows_of[net]) > 1 or net in PORTS:
        spines[net] = cursor - width_of(net) / 2
        cursor -= width_of(net) + SPACE + (1.4 if net in RF else 0.4)

for row in rows:
    for net, centre in row.tracks.items():
        xs = [x for n, x, y, m in row.stubs if n == net]
        wide = max([float(m.partition(":")[2] or 0.29) for n, x, y, m in row.stubs if n == net])
        ends = xs + [spines[net]] if net in spines else xs
        box("metal3", min(ends) - max(wide, width_of(net)) / 2, centre - width_of(net) / 2,
            max(ends) + max(wide, width_of(net)) / 2, centre + width_of(net) / 2)
        if net in spines:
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
