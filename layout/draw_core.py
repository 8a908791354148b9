"""Rectifier and limiter core of babrect, drawn from the kit's PCells with explicit straps."""

import math
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
GATPOLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# RULES (um)
VIA_SIZE = 0.19
VIA_PITCH = 0.48        # array spacing 0.29 holds for any array size
VIA_ENCLOSURE = 0.06
TAP_WIDTH = 1.0         # NBL.a

# CURRENT DENSITY
# Process specification, maximum current densities (mean current, 11 years at 105 C):
# Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA each. Widths below are
# set for the peak current at 4.0 V, so the mean (about 1/pi of it) has a margin of three.
BRIDGE_PEAK_MA = 23.1   # rect bench, ff_hot, vdd=4.0, 1 kOhm: peak coil terminal current
SHUNT_PEAK_MA = 44.5    # clamp bench, ss_cold, 4.0 V: one shunt device at the first clamp; 5.6 mA mean
METAL_MA_PER_UM = 2.0   # Metal2 to Metal5
BUS_WIDTH = 12.5                                        # 11.6 um needed
SHUNT_BUS_WIDTH = SHUNT_PEAK_MA / METAL_MA_PER_UM      # 22.25 um
# The limiter's vrect feeds only the divider, the OTA and 10.7 pF of capacitors, which beside the
# 60 pF reservoir take at most 15% of the current on an edge (6.7 mA of the shunt's 44.5 mA).
VRECT_BUS_WIDTH = 3.5                                   # 3.35 um needed


def grid(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """A cell drawn in um, with via arrays and labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.DBox(grid(x1), grid(y1), grid(x2), grid(y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, x1, y1, x2, y2):
        self.box(METAL[level], x1, y1, x2, y2)

    def vias(self, level, x1, y1, x2, y2, limit=None):
        """Via cuts from Metal(level) to Metal(level+1) filling the box, with both metals over it."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.metal(level, x1, y1, x2, y2)
        self.metal(level + 1, x1, y1, x2, y2)
        columns = max(1, int((x2 - x1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / VIA_PITCH) + 1)
        rows = max(1, int((y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / VIA_PITCH) + 1)
        if limit:
            rows = min(rows, limit)
        span_x = (columns - 1) * VIA_PITCH + VIA_SIZE
        span_y = (rows - 1) * VIA_PITCH + VIA_SIZE
        left = grid((x1 + x2 - span_x) / 2)
        bottom = grid((y1 + y2 - span_y) / 2) if not limit else grid(y1 + VIA_ENCLOSURE)
        for column in range(columns):
            for row in range(rows):
                x = left + column * VIA_PITCH
                y = bottom + row * VIA_PITCH
                self.box(VIA[level], x, y, x + VIA_SIZE, y + VIA_SIZE)

    def stack(self, low, high, x1, y1, x2, y2):
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)

    def label(self, level, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[level])).insert(db.DText(text, grid(x), grid(y)))

    def place(self, child, x, y, mirror=False):
        rotation = db.DCplxTrans(1, 0, True, 0, 0) if mirror else db.DCplxTrans()
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(grid(x), grid(y)) * rotation))

    def pcell(self, name, x, y, **parameters):
        # via_stack counts are integers, every other parameter a string
        values = {k: v if k.endswith(("columns", "rows")) else str(v) for k, v in parameters.items()}
        child = self.layout.create_cell(name, "SG13_dev", values)
        self.place(child, x, y)
        return child


def tap(canvas, kind, x1, y1, x2, y2):
    """A substrate or n-well tie over the box, with Metal1 over its whole area."""
    width, length = x2 - x1, y2 - y1
    if width <= length:
        canvas.pcell(kind, x1, y1, w=f"{width:.3f}u", l=f"{length:.3f}u")
    else:
        child = canvas.layout.create_cell(kind, "SG13_dev", {"w": f"{length:.3f}u", "l": f"{width:.3f}u"})
        canvas.cell.insert(db.DCellInstArray(child.cell_index(),
                                             db.DCplxTrans(1, 90, False, grid(x2), grid(y1))))
    canvas.metal(1, x1, y1, x2, y2)


def ring(canvas, kind, x1, y1, x2, y2):
    """Tie ring of TAP_WIDTH around the box.

    The side PCells stop short of the corners, because two ties that touch put their contacts
    closer than Cnt.b. Metal1 closes the ring over the gaps."""
    t, gap = TAP_WIDTH, 0.4
    tap(canvas, kind, x1 - t, y1 - t, x2 + t, y1)
    tap(canvas, kind, x1 - t, y2, x2 + t, y2 + t)
    tap(canvas, kind, x1 - t, y1 + gap, x1, y2 - gap)
    tap(canvas, kind, x2, y1 + gap, x2 + t, y2 - gap)
    canvas.metal(1, x1 - t, y1, x1, y2)
    canvas.metal(1, x2, y1, x2 + t, y2)


def centroid_order(units):
    """A B B A repeated: both devices share one centroid within a tenth of a unit."""
    return ["A" if index % 4 in (0, 3) else "B" for index in range(units)]


# RECTIFIER
# (device in cells/rectifier.spice, PCell, l, width and fingers of each device)
BRIDGE = {
    "low": ("nmosHV", "ptap1", 0.45, 150.0, 30),    # XMn_p (A), XMn_n (B)
    "high": ("pmosHV", "ntap1", 0.40, 240.0, 48),   # XMp_p (A), XMp_n (B)
}
STRIPE_M1 = 0.29        # Metal1 over each source and drain stripe, room for Via1
STRIPE_M2 = 0.5         # one finger, 0.77 mA peak (NMOS), rated 1.0 mA
DRAIN_M2 = 1.0          # drain stripe above the fingers, two fingers, 1.54 mA peak, rated 2.0 mA
GATE_STRAP = 0.8        # gate current only
RING_CLEARANCE = 3.0    # device edge to the inner edge of the tie ring


def stripes(cell, layer_index, height):
    """The cell's boxes on one layer that run the length of a finger, left to right."""
    boxes = [shape.dbbox() for shape in cell.each_shape(layer_index)]
    return sorted((box for box in boxes if box.height() > height / 2), key=lambda box: box.left)


def draw_pair(layout, name, pcell, tie, length, width, fingers):
    """A cross-coupled pair, drains up, sources down, in its own tie ring.

    Gates of A (drain coil_p) take coil_n from the bar above the fingers; gates of B (drain
    coil_n) take coil_p from the bar below. Returns the canvas, the device's width and the
    heights that the level above joins."""
    canvas = Canvas(layout, name)
    height = width / fingers
    device = canvas.pcell(pcell, 0, 0, w=f"{2 * width:g}u", l=f"{length:g}u", ng=2 * fingers)
    metal1 = stripes(device, layout.layer(*METAL[1]), height)
    gates = stripes(device, layout.layer(*GATPOLY), height)
    assert len(metal1) == 2 * fingers + 1 and len(gates) == 2 * fingers
    right = max(box.right for box in gates) + (gates[1].left - gates[0].right)
    order = centroid_order(fingers)
    top_bar = (height + 0.45, height + 0.95)
    bottom_bar = (-0.95, -0.45)
    ring_box = (-RING_CLEARANCE, -1.6, right + RING_CLEARANCE, height + 1.6)
    bus_bottom = ring_box[1] - TAP_WIDTH - 0.5
    first_bus = (ring_box[3] + TAP_WIDTH + 0.6, ring_box[3] + TAP_WIDTH + 0.6 + BUS_WIDTH)
    midline = first_bus[1] + 1.0 + BUS_WIDTH / 2

    # GATES
    for index, gate in enumerate(gates):
        centre = gate.center().x
        if order[index // 2] == "A":
            canvas.box(GATPOLY, gate.left, gate.top, gate.right, top_bar[1])
            canvas.box(CONT, centre - 0.08, height + 0.6, centre + 0.08, height + 0.76)
        else:
            canvas.box(GATPOLY, gate.left, bottom_bar[0], gate.right, gate.bottom)
            canvas.box(CONT, centre - 0.08, -0.76, centre + 0.08, -0.6)
    canvas.box(THICK_OXIDE, -0.5, -1.25, right + 0.5, height + 1.25)
    canvas.metal(1, 0, top_bar[0], right + 2.4, top_bar[1])
    canvas.metal(1, -2.4, bottom_bar[0], right, bottom_bar[1])
    canvas.vias(1, right + 1.6, top_bar[0], right + 1.6 + GATE_STRAP, top_bar[1])
    canvas.metal(2, right + 1.6, top_bar[0], right + 1.6 + GATE_STRAP, midline - 0.3)
    canvas.vias(2, right + 1.6, midline - 2.3, right + 1.6 + GATE_STRAP, midline - 0.3)
    canvas.vias(1, -2.4, bottom_bar[0], -2.4 + GATE_STRAP, bottom_bar[1])
    canvas.metal(2, -2.4, bottom_bar[0], -2.4 + GATE_STRAP, first_bus[0] + 2.2)
    canvas.vias(2, -2.4, first_bus[0] + 0.2, -2.4 + GATE_STRAP, first_bus[0] + 2.2)

    # SOURCES AND DRAINS
    for index, stripe in enumerate(metal1):
        centre = stripe.center().x
        canvas.vias(1, centre - STRIPE_M1 / 2, 0, centre + STRIPE_M1 / 2, height)
        if index % 2 == 0:
            canvas.metal(2, centre - STRIPE_M2 / 2, bus_bottom, centre + STRIPE_M2 / 2, height)
            canvas.vias(1, centre - STRIPE_M2 / 2, ring_box[1] - TAP_WIDTH + 0.1,
                        centre + STRIPE_M2 / 2, ring_box[1] - 0.1)
            continue
        canvas.metal(2, centre - STRIPE_M2 / 2, 0, centre + STRIPE_M2 / 2, height + 0.25)
        if order[index // 2] == "A":
            top, via_bottom = first_bus[0] + 2.2, first_bus[0] + 0.2
        else:
            top, via_bottom = midline - 0.3, midline - 2.3
        canvas.metal(2, centre - DRAIN_M2 / 2, height + 0.25, centre + DRAIN_M2 / 2, top)
        canvas.vias(2, centre - DRAIN_M2 / 2, via_bottom, centre + DRAIN_M2 / 2, top)   # 8 Via2, 3.2 mA

    # TIES AND SOURCE BUS
    ring(canvas, tie, *ring_box)
    if tie == "ntap1":
        canvas.box(NWELL, ring_box[0] - TAP_WIDTH - 0.31, ring_box[1] - TAP_WIDTH - 0.31,
                   ring_box[2] + TAP_WIDTH + 0.31, ring_box[3] + TAP_WIDTH + 0.31)
    # sources, 23.1 mA peak: 12.5 um of Metal2
    canvas.metal(2, ring_box[0] - TAP_WIDTH, bus_bottom - BUS_WIDTH, ring_box[2] + TAP_WIDTH, bus_bottom)
    return canvas, right, dict(first_bus=first_bus, midline=midline, ring=ring_box, source_bus=bus_bottom)


def draw_rectifier(layout):
    canvas = Canvas(layout, "rectifier")
    low, low_width, low_at = draw_pair(layout, "rectifier_low", *BRIDGE["low"])
    high, high_width, high_at = draw_pair(layout, "rectifier_high", *BRIDGE["high"])
    midline = low_at["midline"]
    assert abs(midline - high_at["midline"]) < 1e-6
    x_low = (high_width - low_width) / 2
    canvas.place(low.cell, x_low, 0)
    canvas.place(high.cell, 0, 2 * midline, mirror=True)
    outer = RING_CLEARANCE + TAP_WIDTH
    bus = low_at["first_bus"]

    # COIL_P
    # Each pair's coil_p bus and the strap joining them, 23.1 mA peak: 12.5 um of Metal3 and Metal4
    strap = (high_width + outer + 1.0, high_width + outer + 1.0 + BUS_WIDTH)
    canvas.metal(3, x_low - outer, bus[0], strap[1], bus[1])
    canvas.metal(3, -outer, 2 * midline - bus[1], strap[1], 2 * midline - bus[0])
    canvas.metal(4, strap[0], bus[0], strap[1], 2 * midline - bus[0])
    canvas.vias(3, strap[0], bus[0], strap[1], bus[1], limit=4)     # 104 Via3, 41 mA
    canvas.vias(3, strap[0], 2 * midline - bus[0], strap[1], 2 * midline - bus[1], limit=4)
    canvas.label(3, "coil_p", x_low + low_width / 2, (bus[0] + bus[1]) / 2)

    # COIL_N
    # the drains of B from both pairs, 23.1 mA peak: 12.5 um of Metal3
    canvas.metal(3, -outer, midline - BUS_WIDTH / 2, high_width + outer, midline + BUS_WIDTH / 2)
    canvas.label(3, "coil_n", high_width / 2, midline)

    # SUBSTRATE TIES BETWEEN THE PAIRS
    # The low pair's ring goes on up to a row under coil_n, so both coil terminals have a
    # substrate tie beside them when they swing below vss.
    ring_top = low_at["ring"][3] + TAP_WIDTH
    for x in (x_low - outer, x_low + low_width + RING_CLEARANCE):
        tap(canvas, "ptap1", x, ring_top + 0.4, x + TAP_WIDTH, midline - 0.9)
        canvas.metal(1, x, ring_top, x + TAP_WIDTH, midline + 0.5)
    tap(canvas, "ptap1", x_low - outer, midline - 0.5, x_low + low_width + outer, midline + 0.5)

    # PORTS ON THE SOURCE BUSES
    source = low_at["source_bus"] - BUS_WIDTH / 2
    canvas.label(2, "vss", x_low + low_width / 2, source)
    canvas.label(2, "vrect", high_width / 2, 2 * midline - source)
    return canvas


# LIMITER
# Sizes as in cells/limiter.spice. A size change is one edit here: w and l in um, ng as in the
# netlist. Resistor lengths are totals; the script cuts them into an even number of segments.
LIMITER_MOS = [
    # name, PCell, w, l, ng, drain, gate, source
    ("XMD1", "nmosHV", 2, 8, 1, "d1", "d1", "vss"),
    ("XMD2", "nmosHV", 2, 8, 1, "d2", "d2", "vss"),
    ("XMPD", "nmosHV", 20, 8, 2, "gate", "d2", "vss"),
    ("XMPN", "nmosHV", 4, 8, 1, "pu", "d1", "vss"),
    ("XMRL", "nmosHV", 4, 0.5, 1, "hold", "alive", "vss"),
    ("XMH", "nmosHV", 40, 0.45, 4, "gate", "hold", "vss"),
    ("XMBC", "nmosHV", 2, 1, 1, "gate", "alive", "ibias"),
    ("XMKS", "nmosHV", 40, 0.45, 4, "kick", "vrect", "gate"),
    ("XMKR", "nmosHV", 20, 0.45, 2, "kick", "hold", "vss"),
    ("XMR", "pmosHV", 2, 2, 1, "pbias", "pbias", "vrect"),
    ("XMT", "pmosHV", 14, 2, 7, "tail", "pbias", "vrect"),
    ("XMPU1", "pmosHV", 4, 4, 1, "pu", "pu", "vrect"),
    ("XMPU2", "pmosHV", 20, 4, 2, "gate", "pu", "vrect"),
    ("XM1", "pmosHV", 40, 1, 8, "d1", "vref", "tail"),
    ("XM2", "pmosHV", 40, 1, 8, "d2", "sense", "tail"),
]
SHUNT_PAIR = (
    # A, B, PCell, w, l, ng of each device, drain of A, drain of B, gate, source
    "XMS_p", "XMS_n", "nmosHV", 480, 0.45, 48, "coil_p", "coil_n", "gate", "vss",
)
INPUT_PAIR = ("XM1", "XM2")     # bodies on tail, in their own well
LIMITER_RES = [
    # name, l (w 0.5 um), first terminal, second terminal
    ("XRR_top", 680, "pbias", "alive"),
    ("XRR_bottom", 3000, "alive", "vss"),
    ("XRS_top", 3248, "vrect", "sense"),
    ("XRS_bottom", 928, "sense", "vss"),
    ("XRH", 7350, "vrect", "hold"),
    ("XRG", 1500, "gate", "vss"),
]
DIVIDER = ("XRS_top", "XRS_bottom")     # interleaved units, common centroid
LIMITER_CAP = [
    # name, side (um), top plate, bottom plate
    ("XCK1", 55, "vrect", "kick"),
    ("XCK2", 55, "vrect", "kick"),
    ("XCX", 25.5, "gate", "vss"),
    ("XCS_bottom", 27.6, "sense", "vss"),
    ("XCH", 20, "vrect", "hold"),
    ("XCFF", 18, "vrect", "gate"),
    ("XCS_top", 16, "vrect", "sense"),
    ("XCR_top", 9, "vrect", "alive"),
]
TRACKS = ["vss", "gate", "alive", "hold", "kick", "pbias", "tail", "d1", "d2", "pu", "sense", "vref", "ibias"]
SEGMENT = 232.0         # longest rhigh segment, a divider unit
RES_PITCH = 0.8         # SalBlock of neighbours merges, so Sal.b does not apply
RES_GAP = 1.4           # between segments of unequal length, for Sal.b, Sal.d and Sal.e
TRACK_PITCH = 2.0      # 1.5 um between tracks keeps their coupling to a few fF
RISER = 0.5


class Pins:
    """Vertical risers that end on their net's track in the channel: Metal2 from below, Metal4 from above."""

    def __init__(self):
        self.below, self.above = [], []

    def up(self, net, x, y):
        self.below.append((net, x, y))

    def down(self, net, x, y):
        self.above.append((net, x, y))


def fingers(canvas, pcell, x0, w, l, ng):
    """Place a device and return its source and drain stripes, its gates and its finger height."""
    layout = canvas.layout
    height = w / ng
    device = canvas.pcell(pcell, x0, 0, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    metal1 = [box.moved(x0, 0) for box in stripes(device, layout.layer(*METAL[1]), height)]
    gates = [box.moved(x0, 0) for box in stripes(device, layout.layer(*GATPOLY), height)]
    assert len(metal1) == ng + 1 and len(gates) == ng
    return metal1, gates, height


def gate_bar(canvas, pins, gates, height, right, net):
    """Every gate extended up to a contact on one Metal1 bar, and a riser at the bar's right end."""
    bar = (height + 0.45, height + 0.95)
    for box in gates:
        centre = box.center().x
        canvas.box(GATPOLY, box.left, box.top, box.right, bar[1])
        canvas.box(CONT, centre - 0.08, height + 0.6, centre + 0.08, height + 0.76)
    canvas.metal(1, gates[0].left, bar[0], right + 1.2, bar[1])
    canvas.vias(1, right + 0.45, bar[0], right + 0.95, bar[1])
    pins.up(net, right + 0.7, bar[0])


def draw_mos(canvas, pins, x0, pcell, w, l, ng, drain, gate, source, tie_net):
    """One device at x0, fingers from y=0, gate bar and drain strap above, source strap on the tie row."""
    metal1, gates, height = fingers(canvas, pcell, x0, w, l, ng)
    right = max(box.right for box in metal1) + 0.1
    gate_bar(canvas, pins, gates, height, right, gate)

    strap = (-3.05, -2.55)
    drains = []
    for index, box in enumerate(metal1):
        centre = box.center().x
        canvas.vias(1, centre - STRIPE_M1 / 2, 0, centre + STRIPE_M1 / 2, height)
        if index % 2 == 0:
            canvas.metal(2, centre - STRIPE_M2 / 2, strap[0], centre + STRIPE_M2 / 2, height)
        else:
            canvas.metal(2, centre - STRIPE_M2 / 2, 0, centre + STRIPE_M2 / 2, height + 1.8)
            drains.append(centre)
    canvas.metal(2, drains[0] - STRIPE_M2 / 2, height + 1.3, drains[-1] + STRIPE_M2 / 2, height + 1.8)
    pins.up(drain, (drains[0] + drains[-1]) / 2, height + 1.3)
    last_source = metal1[-1 if ng % 2 == 0 else -2].center().x
    canvas.metal(2, x0 - 1.45, strap[0], last_source + STRIPE_M2 / 2, strap[1])
    if source == tie_net:
        canvas.vias(1, x0 - 1.45, strap[0], last_source + STRIPE_M2 / 2, strap[1])
    pins.up(source, x0 - 1.2, strap[0])
    return right + 1.2, height


def draw_group(canvas, pins, x0, devices, tie, tie_net):
    """Devices side by side in one tie ring (an n-well ring for PMOS)."""
    x = x0 + 1.95
    top = 0
    for device in devices:
        right, height = draw_mos(canvas, pins, x, *device, tie_net)
        top = max(top, height)
        x = right + 2.45
    box = (x0, -2.3, x - 1.95, top + 2.3)
    canvas.box(THICK_OXIDE, box[0] + 0.35, box[1] + 0.35, box[2] - 0.35, box[3] - 0.35)
    ring(canvas, tie, *box)
    if tie == "ntap1":
        canvas.box(NWELL, box[0] - TAP_WIDTH - 0.31, box[1] - TAP_WIDTH - 0.31,
                   box[2] + TAP_WIDTH + 0.31, box[3] + TAP_WIDTH + 0.31)
    return box[2] + TAP_WIDTH, box[3] + TAP_WIDTH


def draw_shunt_pair(layout, a, b, pcell, w, l, ng, drain_a, drain_b, gate, source):
    """The shunt pair in one PCell, two-finger units A B B A, in one substrate-tie ring.

    Drains go up, A to the first bus and B under it to the second, sources down to the source
    bus. Returns the canvas, its pins, its right edge and each bus as (metal, bottom, top)."""
    canvas = Canvas(layout, "limiter_shunt")
    pins = Pins()
    assert ng % 2 == 0, f"{a} and {b} are drawn in two-finger units, so ng must be even"
    order = centroid_order(ng)
    metal1, gates, height = fingers(canvas, pcell, 3.0, 2 * w, l, 2 * ng)
    right = max(box.right for box in metal1) + 0.1
    gate_bar(canvas, pins, gates, height, right, gate)
    # The drains swing a diode drop below vss at every transition, so the tie ring stays within
    # 3 um of the fingers on every side.
    box = (0, -1.6, right + 2.0, height + 1.6)
    canvas.box(THICK_OXIDE, box[0] + 0.35, box[1] + 0.35, box[2] - 0.35, box[3] - 0.35)
    ring(canvas, "ptap1", *box)
    source_bus = (box[1] - TAP_WIDTH - 0.5 - SHUNT_BUS_WIDTH, box[1] - TAP_WIDTH - 0.5)
    first_bus = (box[3] + TAP_WIDTH + 0.6, box[3] + TAP_WIDTH + 0.6 + SHUNT_BUS_WIDTH)
    second_bus = (first_bus[1] + 1.0, first_bus[1] + 1.0 + SHUNT_BUS_WIDTH)

    # SOURCES AND DRAINS
    # Two fingers per stripe, 1.85 mA peak and 0.23 mA mean at the first clamp: 0.5 um Metal2 over
    # 0.29 um Metal1 in the finger (1.29 mA), 1.0 um outside it
    for index, stripe in enumerate(metal1):
        centre = stripe.center().x
        canvas.vias(1, centre - STRIPE_M1 / 2, 0, centre + STRIPE_M1 / 2, height)
        if index % 2 == 0:
            canvas.metal(2, centre - STRIPE_M2 / 2, -0.25, centre + STRIPE_M2 / 2, height)
            canvas.metal(2, centre - DRAIN_M2 / 2, source_bus[1], centre + DRAIN_M2 / 2, -0.25)
            canvas.vias(1, centre - DRAIN_M2 / 2, box[1] - TAP_WIDTH + 0.1,
                        centre + DRAIN_M2 / 2, box[1] - 0.1)
            continue
        bus = first_bus if order[index // 2] == "A" else second_bus
        canvas.metal(2, centre - STRIPE_M2 / 2, 0, centre + STRIPE_M2 / 2, height + 0.25)
        canvas.metal(2, centre - DRAIN_M2 / 2, height + 0.25, centre + DRAIN_M2 / 2, bus[0] + 2.2)
        # 8 Via2, 3.2 mA
        canvas.vias(2, centre - DRAIN_M2 / 2, bus[0] + 0.2, centre + DRAIN_M2 / 2, bus[0] + 2.2)

    # BUSES
    # Each device takes the whole clamp current in its half cycle, 44.5 mA peak: 22.25 um of
    # Metal2 for the sources, of Metal3 for each drain bus
    canvas.metal(2, box[0] - TAP_WIDTH, source_bus[0], box[2] + TAP_WIDTH, source_bus[1])
    for bus in (first_bus, second_bus):
        canvas.metal(3, box[0] - TAP_WIDTH, bus[0], box[2] + TAP_WIDTH, bus[1])
    pins.up(source, box[0] + 1.0 + RISER / 2, source_bus[1])
    buses = {source: (2, *source_bus), drain_a: (3, *first_bus), drain_b: (3, *second_bus)}
    return canvas, pins, box[2] + TAP_WIDTH, buses


def segment_count(length):
    """Even, and each segment on the 5 nm grid."""
    count = math.ceil(length / SEGMENT - 1e-9)
    count += count % 2
    steps = round(length * 200)
    for candidate in range(count, 2 * count + 2, 2):
        if steps % candidate == 0:
            return candidate
    raise ValueError(f"no even cut of {length} um into segments on the grid")


def resistor_rows():
    """Segment order: each resistor in its own run, the divider's units interleaved about one centre."""
    order = []
    for name, length, first, second in LIMITER_RES:
        if name == DIVIDER[1]:
            continue
        count = segment_count(length)
        if name != DIVIDER[0]:
            order += [name] * count
            continue
        lower = segment_count(dict((r[0], r[1]) for r in LIMITER_RES)[DIVIDER[1]])
        total = count + lower
        units = [DIVIDER[0]] * total
        for index in range(lower):
            units[round((index + 0.5) * total / lower - 0.5)] = DIVIDER[1]
        order += units
    return order


def draw_resistors(canvas, pins, x0, y0):
    """rhigh segments side by side, each resistor a serpentine with both terminals at the bottom."""
    order = resistor_rows()
    lengths = {name: length / segment_count(length) for name, length, _, _ in LIMITER_RES}
    terminals = {name: (first, second) for name, _, first, second in LIMITER_RES}
    place = [x0]
    for before, after in zip(order, order[1:]):
        place.append(place[-1] + (RES_PITCH if lengths[before] == lengths[after] else RES_GAP))
    # The PCell draws EXTBlock and nSD over each body, which a GDS written by Magic would lack.
    for index, name in enumerate(order):
        canvas.pcell("rhigh", place[index], y0, w="0.5u", l=f"{lengths[name]:.3f}u", b=0)
    for name in terminals:
        places = [index for index, entry in enumerate(order) if entry == name]
        layer = 3 if name == DIVIDER[1] else 2
        top_track = y0 + max(lengths[entry] for entry in order) + (1.5 if layer == 2 else 2.5)
        for step, (left, right) in enumerate(zip(places, places[1:])):
            at_top = step % 2 == 0
            xl, xr = place[left], place[right]
            if at_top:
                head = (y0 + lengths[name] + 0.15, y0 + lengths[name] + 0.41)
                tab = (head[0], head[1] + 0.5)
                track = (top_track, top_track + 0.5)
            else:
                head = (y0 - 0.41, y0 - 0.15)
                tab = (head[0] - 0.5, head[1])
                track = (y0 - 1.5 - (layer - 2) - 0.5, y0 - 1.5 - (layer - 2))
            if right - left == 1:
                canvas.metal(1, xl + 0.02, head[0], xr + 0.48, head[1])
                continue
            for x in (xl, xr):
                via = (tab[0], tab[0] + 0.5) if at_top else (tab[1] - 0.5, tab[1])
                canvas.metal(1, x + 0.02, min(tab), x + 0.48, max(tab))
                canvas.vias(1, x + 0.02, via[0], x + 0.48, via[1])
                if layer == 3:
                    canvas.vias(2, x + 0.02, via[0], x + 0.48, via[1])
                reach = (min(via[0], track[0]), max(via[1], track[1]))
                canvas.metal(layer, x + 0.02, reach[0], x + 0.48, reach[1])
            canvas.metal(layer, xl + 0.02, track[0], xr + 0.48, track[1])
        for index, net in ((places[0], terminals[name][0]), (places[-1], terminals[name][1])):
            x = place[index]
            canvas.metal(1, x + 0.02, y0 - 0.91, x + 0.48, y0 - 0.15)
            canvas.stack(1, 4, x + 0.02, y0 - 0.91, x + 0.48, y0 - 0.41)
            pins.down(net, x + 0.25, y0 - 0.91)
    return place[-1] + RES_GAP, y0 + max(lengths.values())


def draw_caps(canvas, pins, x0, y0):
    """cmim capacitors in a row just above the channel, both plates brought down at the bottom edge.

    Risers stay a few um long: in a column, 200 um of parallel risers coupled 50 fF into alive
    and 60 fF between gate and vrect."""
    x = x0
    for name, side, top_net, bottom_net in LIMITER_CAP:
        canvas.pcell("cmim", x, y0, w=f"{side:g}u", l=f"{side:g}u")
        # bottom plate: Metal5 tab, Via4 down to Metal4
        canvas.metal(5, x + 0.5, y0 - 3.6, x + 2.5, y0)
        canvas.vias(4, x + 0.5, y0 - 3.6, x + 2.5, y0 - 2.6)
        pins.down(bottom_net, x + 1.5, y0 - 2.6)
        # top plate: TopMetal1 tab past the Metal5 plate, stack down to Metal4
        canvas.metal(6, x + side - 3.0, y0 - 6.0, x + side - 1.0, y0 + 1.0)
        canvas.pcell("via_stack", x + side - 2.0, y0 - 5.0, b_layer="Metal4", t_layer="TopMetal1",
                     vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
        pins.down(top_net, x + side - 2.0, y0 - 5.0)
        x += side + 5.0
    return x, y0 + max(side for _, side, _, _ in LIMITER_CAP)


def draw_limiter(layout):
    canvas = Canvas(layout, "limiter")
    pins = Pins()
    devices = {entry[0]: entry[1:] for entry in LIMITER_MOS}

    # DEVICE ROW
    shunt, shunt_pins, shunt_right, shunt_buses = draw_shunt_pair(layout, *SHUNT_PAIR)
    nmos = [devices[name] for name in devices if devices[name][0] == "nmosHV"]
    pmos = [devices[name] for name in devices if name not in INPUT_PAIR and devices[name][0] == "pmosHV"]
    # two-finger units, A B B A, so each side of the pair has ng / 2 units
    units = []
    for letter in centroid_order(devices[INPUT_PAIR[0]][3]):
        pcell, w, l, ng, *nets = devices[INPUT_PAIR[0 if letter == "A" else 1]]
        units.append((pcell, w * 2 / ng, l, 2, *nets))
    right, top = draw_group(canvas, pins, shunt_right + 3.0, nmos, "ptap1", "vss")
    tops = [top]
    right, top = draw_group(canvas, pins, right + 4.0, pmos, "ntap1", "vrect")
    tops.append(top)
    right, top = draw_group(canvas, pins, right + 4.0, units, "ntap1", "tail")
    tops.append(top)
    row_right = right

    # CHANNEL
    vrect = (max(tops) + 1.0, max(tops) + 1.0 + VRECT_BUS_WIDTH)
    track_y = {net: vrect[1] + 1.0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + RISER

    # RESISTORS AND CAPACITORS
    res_right, res_top = draw_resistors(canvas, pins, 0, channel_top + 4.5)
    caps_right, caps_top = draw_caps(canvas, pins, res_right + 4.0, channel_top + 8.0)
    width = max(row_right, caps_right)

    canvas.metal(3, -TAP_WIDTH, vrect[0], width, vrect[1])
    canvas.label(3, "vrect", width / 2, (vrect[0] + vrect[1]) / 2)

    # SHUNT PAIR
    # The pair and its buses hang below the row, the last bus 1 um under vrect, so the risers
    # of the other devices stay as short as the row allows.
    drop = min(0.0, vrect[0] - 1.0 - max(top for _, _, top in shunt_buses.values()))
    canvas.place(shunt.cell, 0, drop)
    for net, x, y in shunt_pins.below:
        pins.up(net, x, y + drop)
    for net, (level, bottom, top) in shunt_buses.items():
        canvas.label(level, net, shunt_right / 2, (bottom + top) / 2 + drop)
    spans = {}
    if missing := {net for net, _, _ in pins.below + pins.above} - set(TRACKS) - {"vrect"}:
        raise ValueError(f"nets without a track in TRACKS: {sorted(missing)}")
    for net, x, y in pins.below + pins.above:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x, y in pins.below:
        if net == "vrect":
            canvas.metal(2, x - RISER / 2, y, x + RISER / 2, vrect[0] + 2.0)
            canvas.vias(2, x - RISER / 2, vrect[0] + 1.0, x + RISER / 2, vrect[0] + 2.0)
            continue
        canvas.metal(2, x - RISER / 2, y, x + RISER / 2, track_y[net] + RISER)
        canvas.vias(2, x - RISER / 2, track_y[net], x + RISER / 2, track_y[net] + RISER)
    for net, x, y in pins.above:
        if net == "vrect":
            canvas.metal(4, x - RISER / 2, vrect[1] - 2.0, x + RISER / 2, y)
            canvas.vias(3, x - RISER / 2, vrect[1] - 2.0, x + RISER / 2, vrect[1] - 1.0)
            continue
        canvas.metal(4, x - RISER / 2, track_y[net], x + RISER / 2, y)
        canvas.vias(3, x - RISER / 2, track_y[net], x + RISER / 2, track_y[net] + RISER)
    for net, (low, high) in spans.items():
        if net != "vrect":
            canvas.metal(3, low - RISER / 2, track_y[net], high + RISER / 2, track_y[net] + RISER)
    for net in ("vref", "ibias"):
        canvas.label(3, net, spans[net][0], track_y[net] + RISER / 2)
    return canvas


def picture(gds, png, size=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    pictures = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(out, exist_ok=True)
    for draw in (draw_rectifier, draw_limiter):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        canvas = draw(layout)
        keep = [canvas.cell.cell_index()] + list(canvas.cell.called_cells())
        for index in [cell.cell_index() for cell in layout.each_cell()]:
            if index not in keep:
                layout.delete_cell(index)
        gds = os.path.join(out, f"{canvas.cell.name}.gds")
        layout.write(gds)
        if pictures:
            picture(gds, os.path.join(pictures, f"{canvas.cell.name}.png"))


if __name__ == "__main__":
    main()
