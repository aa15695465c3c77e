import klayout.db as db

# LAYERS
# Metal1 joins device strips, Metal2 straps one terminal's strips, Metal3 climbs inside a slice,
# Metal4 runs along the array, Metal5 and TopMetal1 carry the outputs and vhv. Sizes are in um.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}

# Stacked metals from Metal1 up, with the cut above each
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

VIA = 0.19          # Via1 to Via4 (V1.a .. V4.a)
VIA_SPACE = 0.22    # V1.b .. V4.b
PAD = 0.29          # metal around a via: 0.05 on every side covers the end-of-line enclosures
STACK_PAD_HEIGHT = 0.52   # 0.29 x 0.52 = 0.151 um2 against the minimum metal area of 0.144 um2 (M2.d)
GATE_BAR_MIN = 0.56       # 0.26 x 0.56 = 0.146 um2 of Metal1 against 0.09 um2 (M1.d)
CONT = 0.16         # Cnt.a
CONT_SPACE = 0.18   # Cnt.b
POLY_PAD = 0.30     # Cnt.d: 0.07 of GatPoly around a contact
M1_PAD = 0.26       # 0.05 of Metal1 around a contact


class Drawing:
    """Shapes in one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Via cuts from metal bottom up to metal top at (x, y), columns x rows of them, with their pads."""
        first, last = STACK.index(bottom), STACK.index(top)
        pitch = VIA + VIA_SPACE
        width = (columns - 1) * pitch + PAD
        height = (rows - 1) * pitch + PAD
        for level in range(first, last + 1):
            # a lone pad between two cuts is drawn taller, to the minimum area of Metal2 to Metal5 (M2.d)
            tall = max(height, STACK_PAD_HEIGHT) if first < level < last else height
            self.box(STACK[level], x - width / 2, y - tall / 2, x + width / 2, y + tall / 2)
        for level in range(first, last):
            for column in range(columns):
                for row in range(rows):
                    self.square(CUTS[STACK[level]], x + (column - (columns - 1) / 2) * pitch,
                                y + (row - (rows - 1) / 2) * pitch, VIA)

    def label(self, layer, text, x, y, x1=None, y1=None, x2=None, y2=None):
        """A port: its name on the metal's text layer, and a pin shape over the given box."""
        text_index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(text_index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        if x1 is not None:
            pin_index = self.layout.layer(*PIN[layer])
            self.cell.shapes(pin_index).insert(db.DBox(x1, y1, x2, y2))

    def place(self, child, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, db.DVector(x, y))))


def shapes_of(layout, cell, layer):
    """Boxes of one layer in a cell and its children, sorted by x then y."""
    index = layout.layer(*LAYERS[layer])
    boxes = []
    found = cell.begin_shapes_rec(index)
    while not found.at_end():
        shape = found.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            boxes.append(shape.bbox().transformed(found.trans()).to_dtype(layout.dbu))
        found.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Mos:
    """A kit MOS PCell with its strips and fingers found in its own geometry.

    strips alternate source and drain from the left (a PCell with an even ng has sources at both ends).
    """

    def __init__(self, layout, kind, w, l, ng):
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        if self.cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        self.ng = ng
        self.finger_w = w / ng
        self.strips = [box for box in shapes_of(layout, self.cell, "Metal1")]
        self.fingers = shapes_of(layout, self.cell, "GatPoly")
        self.active = max(shapes_of(layout, self.cell, "Activ"), key=lambda box: box.area())
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: {len(self.strips)} strips, {len(self.fingers)} fingers")

    def xs(self, terminal):
        """Centres of the strips of a terminal, s or d."""
        start = 0 if terminal == "s" else 1
        return [(box.left + box.right) / 2 for box in self.strips[start::2]]


def wire_mos(draw, mos, x0, y0, gate="bottom", s_y=0.35, d_y=None, strap=True):
    """Places a MOS at (x0, y0) and draws its gate strap and source and drain straps.

    The fingers' poly is joined beyond the active area on the gate side, with a contact under each finger
    and a Metal1 bar over them. Each source and drain strip gets a Via1; with strap, a Metal2 strap joins
    the strips of one terminal (sources at s_y, drains at d_y above the active area's foot). Returns the
    y of the gate bar and the Metal2 spans of the straps, as {name: (x1, x2, y)}.
    """
    draw.place(mos.cell, x0, y0)
    top = mos.finger_w
    d_y = top - 0.35 if d_y is None else d_y
    fingers = [(x0 + box.left, x0 + box.right) for box in mos.fingers]
    overhang = 0.18                                   # the PCell's poly end beyond the active area
    if gate == "bottom":
        poly_y1, poly_y2 = y0 - overhang - POLY_PAD, y0 - overhang
    else:
        poly_y1, poly_y2 = y0 + top + overhang, y0 + top + overhang + POLY_PAD
    gate_y = (poly_y1 + poly_y2) / 2
    centres = [(left + right) / 2 for left, right in fingers]
    draw.box("GatPoly", min(fingers[0][0], centres[0] - POLY_PAD / 2), poly_y1,
             max(fingers[-1][1], centres[-1] + POLY_PAD / 2), poly_y2)
    for centre in centres:
        draw.square("Cont", centre, gate_y, CONT)
    bar_x1, bar_x2 = centres[0] - M1_PAD / 2, centres[-1] + M1_PAD / 2
    if bar_x2 - bar_x1 < GATE_BAR_MIN:
        middle = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = middle - GATE_BAR_MIN / 2, middle + GATE_BAR_MIN / 2
    draw.box("Metal1", bar_x1, gate_y - M1_PAD / 2, bar_x2, gate_y + M1_PAD / 2)
    spans = {"g": (bar_x1, bar_x2, gate_y)}
    for terminal, y in (("s", s_y), ("d", d_y)):
        xs = [x0 + x for x in mos.xs(terminal)]
        for x in xs:
            draw.via("Metal1", "Metal2", x, y0 + y)
        if strap and len(xs) > 1:
            draw.box("Metal2", xs[0] - PAD / 2, y0 + y - PAD / 2, xs[-1] + PAD / 2, y0 + y + PAD / 2)
        spans[terminal] = (xs[0] - PAD / 2, xs[-1] + PAD / 2, y0 + y)
    return spans


def riser(draw, x, y1, y2, layer="Metal3", width=PAD):
    """A vertical wire."""
    draw.box(layer, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)


def bus(draw, y, x1, x2, layer="Metal4", width=0.4):
    """A horizontal wire."""
    draw.box(layer, x1, y - width / 2, x2, y + width / 2)


# THE SLICE
# One unit slice, 14 um wide: tail and gating at the foot, then the switching pair, then the cascode pair,
# each half (n on the left, p on the right) under the output that it drives. Metal4 buses cross the slice
# at the heights below; Metal3 risers inside the slice reach them.
PITCH = 14.0            # two cascodes of 5.28 um with their thick-oxide margins and a gap of 1.2 um
SLICE_TOP = 31.0
Y_RAIL = 0.6            # substrate tie and vss rail along the foot
Y_GATING = 2.5          # xpass and xoff
Y_TAIL = (8.0, 11.0, 14.0)
TAIL_FINGERS = (12, 12, 11)   # 35 fingers of 2 um at l=0.5 um: the 35 bias units of xtail
Y_TIE = 17.1            # second tie, so that no n+ active lies more than 20 um from a tie (LU.b)
Y_SW = 19.0
Y_CAS = 25.5
X_SWN, X_SWP = 2.0, 9.0
X_CASN, X_CASP = 0.8, 7.9
# Metal4 buses along the array, by height
Y_VBN = 5.5
Y_IN_A = 20.5           # gate of the left switch: inmp on main slices, inpn on post slices
Y_IN_B = 21.5           # gate of the right switch: inmn on main slices, inpp on post slices
Y_VGN = 27.6
Y_VGP = 28.6
BUS_GAP = 0.4           # between the bus pieces of two slices (M4.b is 0.21)


def draw_slice(layout):
    """One unit slice: xswn, xswp, xcasn, xcasp, xtail (35 units), xpass and xoff of drv_slice."""
    cell = layout.create_cell("drv_slice")
    draw = Drawing(layout, cell)

    # Substrate ties: a rail at the foot and a second row above the tail
    for y in (Y_RAIL, Y_TIE):
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": "12.6u", "l": "0.6u"})
        draw.place(tie, 0.7, y - 0.3)
    draw.box("Metal1", 0.0, Y_RAIL - 0.3, PITCH, Y_RAIL + 0.3)      # vss rail, shared with the neighbours
    draw.box("Metal2", 0.0, Y_RAIL - 0.3, PITCH, Y_RAIL + 0.3)
    for x in (1.5, 7.0, 12.5):
        draw.via("Metal1", "Metal2", x, Y_RAIL, columns=2)

    # xoff (tg to vss, gate enb) and xpass (vbn to tg, gate en)
    off = Mos(layout, "nmos", 1, 0.13, 1)
    off_spans = wire_mos(draw, off, 0.5, Y_GATING, gate="top", s_y=0.5, d_y=0.35, strap=False)
    passing = Mos(layout, "nmos", 8, 0.13, 2)               # 4 um fingers
    pass_spans = wire_mos(draw, passing, 3.0, Y_GATING, s_y=0.35, d_y=3.65)
    # tg joins xoff's drain to xpass's sources on Metal2; xoff's source drops to the rail
    draw.box("Metal2", off_spans["d"][0], Y_GATING + 0.35 - PAD / 2, 4.8, Y_GATING + 0.35 + PAD / 2)
    x_off_s = (off_spans["s"][0] + off_spans["s"][1]) / 2
    riser(draw, x_off_s, Y_RAIL, Y_GATING + 0.5, layer="Metal2")

    # xtail: three rows of fingers, gate tg, drain tail, source vss
    x_vss, x_tg, x_tail = 2.0, 4.6, 6.5
    rows = []
    for y, fingers in zip(Y_TAIL, TAIL_FINGERS):
        tail = Mos(layout, "nmos", 2 * fingers, 0.5, fingers)
        rows.append(wire_mos(draw, tail, 1.0, y))
    # vss riser: rail, tail sources, the second tie
    riser(draw, x_vss, Y_RAIL, Y_TIE)
    draw.via("Metal2", "Metal3", x_vss, Y_RAIL)
    for spans in rows:
        draw.via("Metal2", "Metal3", x_vss, spans["s"][2])
    draw.via("Metal1", "Metal3", x_vss, Y_TIE)
    # tg riser: xpass sources and xoff drain (Metal2 strap), the three tail gate bars
    riser(draw, x_tg, Y_GATING + 0.35, rows[-1]["g"][2])
    draw.via("Metal2", "Metal3", x_tg, Y_GATING + 0.35)
    for spans in rows:
        draw.via("Metal1", "Metal3", x_tg, spans["g"][2])

    # Switching pair: left xswn (drain sn, gate inp), right xswp (drain sp, gate inn); sources on one strap
    sw = Mos(layout, "nmos", 20, 0.13, 4)                   # 5 um fingers
    swn = wire_mos(draw, sw, X_SWN, Y_SW)
    swp = wire_mos(draw, sw, X_SWP, Y_SW)
    draw.box("Metal2", swn["s"][0], swn["s"][2] - PAD / 2, swp["s"][1], swn["s"][2] + PAD / 2)
    # tail riser: tail drains up to the switch sources
    riser(draw, x_tail, rows[0]["d"][2], swn["s"][2])
    for spans in rows:
        draw.via("Metal2", "Metal3", x_tail, spans["d"][2])
    draw.via("Metal2", "Metal3", x_tail, swn["s"][2])

    # Cascode pair: left xcasn (drain outn, gate vgn, source sn), right xcasp (outp, vgp, sp)
    cas = Mos(layout, "nmosHV", 30, 0.45, 6)               # 5 um fingers
    casn = wire_mos(draw, cas, X_CASN, Y_CAS)
    casp = wire_mos(draw, cas, X_CASP, Y_CAS)
    for low, high, x in ((swn, casn, 3.0), (swp, casp, 10.0)):        # sn and sp
        riser(draw, x, low["d"][2], high["s"][2])
        draw.via("Metal2", "Metal3", x, low["d"][2])
        draw.via("Metal2", "Metal3", x, high["s"][2])

    # Metal4 bus pieces across the slice; they meet the neighbours' pieces across a gap that the level
    # above closes, except between the main and post taps for the two input buses
    for y in (Y_VBN, Y_IN_A, Y_IN_B, Y_VGN, Y_VGP):
        bus(draw, y, BUS_GAP / 2, PITCH - BUS_GAP / 2)

    # Gates to the Metal4 buses
    for x, y_gate, y_bus in ((3.2, swn["g"][2], Y_IN_A), (10.2, swp["g"][2], Y_IN_B),
                             (2.2, casn["g"][2], Y_VGN), (9.2, casp["g"][2], Y_VGP)):
        draw.via("Metal1", "Metal3", x, y_gate)
        riser(draw, x, y_gate, y_bus)
        draw.via("Metal3", "Metal4", x, y_bus)
    # vbn: xpass drain to its bus
    x_vbn = (pass_spans["d"][0] + pass_spans["d"][1]) / 2
    draw.via("Metal1", "Metal3", x_vbn, pass_spans["d"][2])
    riser(draw, x_vbn, Y_VBN, pass_spans["d"][2])
    draw.via("Metal3", "Metal4", x_vbn, Y_VBN)
    # en and enb: gate bars down to the slice's foot on Metal3, where the level above takes them
    x_en = (pass_spans["g"][0] + pass_spans["g"][1]) / 2
    x_enb = (off_spans["g"][0] + off_spans["g"][1]) / 2
    for x, y in ((x_en, pass_spans["g"][2]), (x_enb, off_spans["g"][2])):
        draw.via("Metal1", "Metal3", x, y)
        riser(draw, x, 0.0, y)
    # Outputs: cascode drains up to the top of the slice on Metal3, two risers each
    outs = {}
    for name, spans in (("outn", casn), ("outp", casp)):
        xs = [x for x in cas.xs("d")]
        x_first = spans["d"][0] + PAD / 2
        picks = [x_first + (xs[1] - xs[0]) * k for k in (0, 2)]
        for x in picks:
            draw.via("Metal2", "Metal3", x, spans["d"][2])
            riser(draw, x, spans["d"][2], SLICE_TOP)
        outs[name] = picks
    return cell, {"en": x_en, "enb": x_enb, "vss": x_vss, "outs": outs}


def top_via(draw, x, y, count=1):
    """TopVia1 cuts in a row from Metal5 to TopMetal1 (TV1.a 0.42, TV1.b 0.42, TV1.c 0.1, TV1.d 0.42)."""
    pitch = 0.84
    span = (count - 1) * pitch
    draw.box("Metal5", x - span / 2 - 0.31, y - 0.31, x + span / 2 + 0.31, y + 0.31)
    draw.box("TopMetal1", x - span / 2 - 0.84, y - 0.84, x + span / 2 + 0.84, y + 0.84)
    for k in range(count):
        draw.square("TopVia1", x - span / 2 + k * pitch, y, 0.42)


def resistor(layout, kind, w, l):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return cell


# BUSES OF THE WHOLE STAGE, by height
Y_OUT_LOW = (33.0, 45.0)      # outn over the array, and each side's own output bus
Y_OUT_HIGH = (47.0, 59.0)     # outp over the array
Y_VHV = (61.5, 66.5)
# The control buses under the array alternate with vss shields. en_main and enb_main switch in opposite directions
# at once when drv_en changes, and side by side they held 31 fF between them, which pulled en_main 64 mV below vss.
Y_EN_MAIN, Y_ENB_MAIN = -1.5, -3.5
Y_C2SW = (-5.5, -7.5, -9.5)
Y_VB = -11.5
Y_SHIELDS = (-2.5, -4.5, -6.5, -8.5, -10.5)
Y_POST_PINS = -13.0
Y_VG_SIDE = Y_VGN             # each side's own cascode gate line
# 61.25 mA (35 slices of 1.75 mA) can flow in one arm. TopMetal1 is 21 mohm/sq at its high corner, and
# each arm's bus is 12 um wide with its pin at the array's middle: 243 um from the pin to the farthest
# slice's riser is 20.3 squares, 0.43 ohm (printed below as out_bus_ohms), under the 0.5 ohm allowed.
TM1_OHMS_PER_SQUARE = 0.021
OUT_BUS_OHMS = TM1_OHMS_PER_SQUARE * (35 * PITCH / 2 - 1.78) / (Y_OUT_LOW[1] - Y_OUT_LOW[0])

# SIDE PARTS, in the side cell's own frame: x < 0, the array at x > 0
SIDE_GAP = 4.0
TERM_X = (-12.0, -20.0, -28.0, -36.0)     # four rppd legs, 180 ohm each, 45 ohm together
TERM_W, TERM_L = 5.0, 3.2                 # 1.1 mA per um of width at 22 mA an arm
TERM_Y = 50.0
UNIT_X = [-14.0 - 9.0 * k for k in range(7)]  # C2 units of 5.75 um, 50 fF: codes 1, 2, 2, 4, 4, 4, 4
UNIT_Y = 23.6
UNIT_SW = (0, 1, 1, 2, 2, 2, 2)           # which switch gate each unit takes
SWITCH_Y = 17.0
SIDE_TIE_Y = 21.6
BLEED_Y = [2.5 + 1.8 * k for k in range(7)]
BLEED_RIGHT = -12.0                       # bleeds run 80 um to the left of this
VG_LINE_X = -94.5                         # the bleeds' far ends join vg here
R1_Y, R1_RIGHT = 14.9, -16.0
R2_X, R2_Y = -100.0, 8.0
CAP_X, CAP_Y = -172.0, -4.0               # VG capacitor, 68 x 68 um, 6.9 pF
SIDE_LEFT = CAP_X - 1.0


def draw_side(layout):
    """Back termination, R1, R2, the VG capacitor and the C2 bank of one arm (out, vg), left of the array.

    The same cell, mirrored, serves the other arm at the right end of the array.
    """
    cell = layout.create_cell("drv_side")
    draw = Drawing(layout, cell)
    # Buses of this arm
    draw.box("TopMetal1", -95.0, Y_OUT_LOW[0], 0.0, Y_OUT_LOW[1])
    bus(draw, Y_VG_SIDE, SIDE_LEFT + 5.0, 0.2)
    draw.box("Metal1", SIDE_LEFT, Y_RAIL - 0.3, 0.0, Y_RAIL + 0.3)
    draw.box("Metal2", SIDE_LEFT, Y_RAIL - 0.3, 0.0, Y_RAIL + 0.3)

    # Back termination: legs from the output bus up to vhv
    leg = resistor(layout, "rppd", TERM_W, TERM_L)
    columns = int((TERM_W - 0.9) / (VIA + VIA_SPACE)) + 1     # Via1 to Via4 along each end's Metal1 bar
    top_vias = int((TERM_W - 1.7) / 0.84) + 1
    for x in TERM_X:
        draw.place(leg, x, TERM_Y)
        for y in (TERM_Y - 0.28, TERM_Y + TERM_L + 0.28):
            draw.via("Metal1", "Metal5", x + TERM_W / 2, y, columns=columns)
            top_via(draw, x + TERM_W / 2, y, count=top_vias)
        draw.box("TopMetal1", x + 0.2, Y_OUT_LOW[1] - 0.5, x + TERM_W - 0.2, TERM_Y - 0.28 + 0.84)
        draw.box("TopMetal1", x + 0.2, TERM_Y + TERM_L + 0.28 - 0.84, x + TERM_W - 0.2, Y_VHV[0] + 0.5)

    # C2 units: top plate on the output bus, bottom plate to its switch and bleed
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "5.75u", "l": "5.75u"})
    switch = Mos(layout, "nmosHV", 2, 0.45, 1)
    bleed = resistor(layout, "rhigh", 0.5, 80)
    plates = []
    for k, x in enumerate(UNIT_X):
        draw.place(unit, x, UNIT_Y)
        draw.box("TopMetal1", x + 0.355, UNIT_Y + 5.0, x + 5.395, Y_OUT_LOW[0] + 0.5)
        # bottom plate: a Metal5 tab below the unit, down to Metal3 on a riser between the switch's strips
        x_sw = x + 2.3
        x_plate = x_sw + 0.7
        draw.box("Metal5", x_plate - 0.5, UNIT_Y - 2.0, x_plate + 0.5, UNIT_Y)
        draw.via("Metal3", "Metal5", x_plate, UNIT_Y - 1.5)
        # switch: drain plate, gate sw, source vg
        spans = wire_mos(draw, switch, x_sw, SWITCH_Y, s_y=1.0, d_y=1.0, strap=False)
        x_d = (spans["d"][0] + spans["d"][1]) / 2
        x_s = (spans["s"][0] + spans["s"][1]) / 2
        draw.via("Metal1", "Metal3", x_d, SWITCH_Y + 1.0)
        draw.box("Metal3", x_d - PAD / 2, SWITCH_Y + 1.0 - PAD / 2, x_plate + PAD / 2, SWITCH_Y + 1.0 + PAD / 2)
        plates.append(x_plate)
        # source up to vg
        draw.via("Metal1", "Metal3", x_s, SWITCH_Y + 1.0)
        riser(draw, x_s - 0.6, SWITCH_Y + 1.0, Y_VG_SIDE)
        draw.box("Metal3", x_s - 0.6 - PAD / 2, SWITCH_Y + 1.0 - PAD / 2, x_s + PAD / 2, SWITCH_Y + 1.0 + PAD / 2)
        draw.via("Metal3", "Metal4", x_s - 0.6, Y_VG_SIDE)
        # gate down to its switch bus, from the gate bar drawn out to the left of the plate's riser
        x_g = x_sw - 0.45
        draw.box("Metal1", x_g - M1_PAD / 2, spans["g"][2] - M1_PAD / 2, spans["g"][1], spans["g"][2] + M1_PAD / 2)
        draw.via("Metal1", "Metal3", x_g, spans["g"][2])
        y_bus = Y_C2SW[UNIT_SW[k]]
        riser(draw, x_g, y_bus, spans["g"][2])
        draw.via("Metal3", "Metal4", x_g, y_bus)
        # bleed: its right end to the plate, its left end to the vg line
        y = BLEED_Y[k]
        draw.place(bleed, BLEED_RIGHT, y - 0.25, rotation=1)
        x_right = BLEED_RIGHT + 0.28
        draw.via("Metal1", "Metal2", x_right, y)
        draw.box("Metal2", min(x_right, x_plate) - PAD / 2, y - PAD / 2, max(x_right, x_plate) + PAD / 2, y + PAD / 2)
        draw.via("Metal2", "Metal3", x_plate, y)
        x_left = BLEED_RIGHT - 80.0 - 0.28
        draw.via("Metal1", "Metal3", x_left, y)
        draw.box("Metal3", VG_LINE_X - PAD / 2, y - PAD / 2, x_left + PAD / 2, y + PAD / 2)
    for x_plate, y in zip(plates, BLEED_Y):
        riser(draw, x_plate, y, UNIT_Y - 1.5)
    riser(draw, VG_LINE_X, BLEED_Y[0], Y_VG_SIDE)
    draw.via("Metal3", "Metal4", VG_LINE_X, Y_VG_SIDE)
    # substrate ties beside the switches, to the vss rail
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "60u", "l": "0.6u"})
    draw.place(tie, UNIT_X[-1], SIDE_TIE_Y - 0.3)
    draw.via("Metal1", "Metal3", -8.0, SIDE_TIE_Y)
    draw.box("Metal1", -8.5, SIDE_TIE_Y - 0.13, UNIT_X[-1] + 59.86, SIDE_TIE_Y + 0.13)
    riser(draw, -8.0, Y_RAIL, SIDE_TIE_Y)
    draw.via("Metal2", "Metal3", -8.0, Y_RAIL)

    # R1 from the output bus to vg, R2 from vg to vb
    r1 = resistor(layout, "rhigh", 0.5, 54)
    draw.place(r1, R1_RIGHT, R1_Y - 0.25, rotation=1)
    draw.via("Metal1", "Metal3", R1_RIGHT + 0.28, R1_Y)
    riser(draw, R1_RIGHT + 0.28, R1_Y, 39.0)
    draw.via("Metal3", "Metal5", R1_RIGHT + 0.28, 39.0)
    top_via(draw, R1_RIGHT + 0.28, 39.0)
    x_r1_left = R1_RIGHT - 54.0 - 0.28
    draw.via("Metal1", "Metal3", x_r1_left, R1_Y)
    riser(draw, x_r1_left, R1_Y, Y_VG_SIDE)
    draw.via("Metal3", "Metal4", x_r1_left, Y_VG_SIDE)
    r2 = resistor(layout, "rhigh", 0.5, 7.3)
    draw.place(r2, R2_X - 0.25, R2_Y)
    draw.via("Metal1", "Metal3", R2_X, R2_Y + 7.3 + 0.28)
    riser(draw, R2_X, R2_Y + 7.3 + 0.28, Y_VG_SIDE)
    draw.via("Metal3", "Metal4", R2_X, Y_VG_SIDE)
    draw.via("Metal1", "Metal3", R2_X, R2_Y - 0.28)
    riser(draw, R2_X, Y_VB, R2_Y - 0.28)
    draw.via("Metal3", "Metal4", R2_X, Y_VB)

    # VG capacitor: top plate vg through an island of Metal5 to the vg line, bottom plate to vss
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "68u", "l": "68u"})
    draw.place(cap, CAP_X, CAP_Y)
    x_island = CAP_X + 68.6 + 2.4
    draw.box("TopMetal1", CAP_X + 60.0, Y_VG_SIDE - 1.6, x_island + 0.9, Y_VG_SIDE + 1.6)
    top_via(draw, x_island, Y_VG_SIDE)
    draw.via("Metal4", "Metal5", x_island, Y_VG_SIDE)
    draw.box("Metal5", CAP_X + 68.6 - 1.0, Y_RAIL - 0.5, CAP_X + 68.6 + 1.2, Y_RAIL + 0.5)
    draw.via("Metal2", "Metal5", CAP_X + 68.6 + 0.6, Y_RAIL)
    return cell


MAIN, POST = 25, 10


def draw_stage(layout):
    """drv_stage: 25 main and 10 post slices in a row, with each arm's side parts at its end of the array."""
    cell = layout.create_cell("drv_stage")
    draw = Drawing(layout, cell)
    slice_cell, ports = draw_slice(layout)
    slices = MAIN + POST
    right = slices * PITCH
    draw.cell.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(), db.DVector(PITCH, 0), db.DVector(0, 0),
                                       slices, 1))
    side = draw_side(layout)
    draw.place(side, 0.0, 0.0)                                         # outn, vgn
    draw.cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(right + 14.0, 0))))

    # Metal4 buses: close the gaps between the slices' pieces
    for k in range(1, slices):
        x = k * PITCH
        for y in (Y_VBN, Y_VGN, Y_VGP) + ((Y_IN_A, Y_IN_B) if k != MAIN else ()):
            bus(draw, y, x - BUS_GAP / 2 - 0.1, x + BUS_GAP / 2 + 0.1)
    # vgn meets the left side's line; vgp steps down to the right side's line beyond the array
    bus(draw, Y_VGP, right - BUS_GAP / 2 - 0.1, right + 2.4)
    draw.box("Metal4", right + 2.0, Y_VGN - 0.2, right + 2.4, Y_VGP + 0.2)
    bus(draw, Y_VGN, right + 2.0, right + 14.0)

    # Outputs: each slice's risers climb to its arm's bus, which TopVia1 reaches through Metal5
    for k in range(slices):
        x0 = k * PITCH
        for name, y in (("outn", sum(Y_OUT_LOW) / 2), ("outp", sum(Y_OUT_HIGH) / 2)):
            for x in ports["outs"][name]:
                riser(draw, x0 + x, SLICE_TOP, y)
                draw.via("Metal3", "Metal5", x0 + x, y)
                top_via(draw, x0 + x, y)
    draw.box("TopMetal1", 0.0, Y_OUT_LOW[0], right - 2.0, Y_OUT_LOW[1])
    draw.box("TopMetal1", -2.0, Y_OUT_HIGH[0], right + 16.0, Y_OUT_HIGH[1])
    draw.box("TopMetal1", right, Y_OUT_LOW[0], right + 16.0, Y_OUT_HIGH[1])     # outp down to its side's bus
    draw.box("TopMetal1", -95.0, Y_VHV[0], right + 14.0 + 95.0, Y_VHV[1])

    # Enables: main slices on two buses under the array, post slices each on its own pins
    for k in range(slices):
        x0 = k * PITCH
        if k < MAIN:
            riser(draw, x0 + ports["en"], Y_EN_MAIN, 0.0)
            draw.via("Metal3", "Metal4", x0 + ports["en"], Y_EN_MAIN)
            riser(draw, x0 + ports["enb"], Y_ENB_MAIN, 0.0)
            draw.via("Metal3", "Metal4", x0 + ports["enb"], Y_ENB_MAIN)
        else:
            for name in ("en", "enb"):
                riser(draw, x0 + ports[name], Y_POST_PINS, 0.0)
                draw.label("Metal3", f"{name}{k - MAIN}", x0 + ports[name], Y_POST_PINS,
                           x0 + ports[name] - PAD / 2, Y_POST_PINS - PAD / 2, x0 + ports[name] + PAD / 2, Y_POST_PINS + PAD / 2)
    bus(draw, Y_EN_MAIN, 0.5, MAIN * PITCH - 1.0)
    bus(draw, Y_ENB_MAIN, 0.5, MAIN * PITCH - 1.0)
    # Switch gates and vb, shared by both sides
    for y in Y_C2SW + (Y_VB,):
        bus(draw, y, -105.0, right + 14.0 + 105.0)

    # Shields: each slice's vss riser continues below the rail and ties every shield
    for y in Y_SHIELDS:
        bus(draw, y, -105.0, right + 14.0 + 105.0)
    for k in range(slices):
        x = k * PITCH + ports["vss"]
        riser(draw, x, min(Y_SHIELDS), Y_RAIL)
        for y in Y_SHIELDS:
            draw.via("Metal3", "Metal4", x, y)

    # vss rail between the array and the right side
    draw.box("Metal1", right, Y_RAIL - 0.3, right + 14.0, Y_RAIL + 0.3)
    draw.box("Metal2", right, Y_RAIL - 0.3, right + 14.0, Y_RAIL + 0.3)

    # PORTS
    def pin(layer, name, x, y, half=0.15):
        draw.label(layer, name, x, y, x - half, y - half, x + half, y + half)
    pin("Metal4", "inmp", 1.0, Y_IN_A)
    pin("Metal4", "inmn", 1.0, Y_IN_B)
    pin("Metal4", "inpn", MAIN * PITCH + 1.0, Y_IN_A)
    pin("Metal4", "inpp", MAIN * PITCH + 1.0, Y_IN_B)
    pin("Metal4", "en_main", 1.0, Y_EN_MAIN)
    pin("Metal4", "enb_main", 1.0, Y_ENB_MAIN)
    for k, y in enumerate(Y_C2SW):
        pin("Metal4", f"sw{k}", 0.0, y)
    pin("Metal4", "vbn", 1.0, Y_VBN)
    pin("Metal4", "vb", 0.0, Y_VB)
    pin("Metal4", "vgn", 1.0, Y_VGN)
    pin("Metal4", "vgp", 1.0, Y_VGP)
    pin("TopMetal1", "outn", right / 2, sum(Y_OUT_LOW) / 2, half=2.0)
    pin("TopMetal1", "outp", right / 2, sum(Y_OUT_HIGH) / 2, half=2.0)
    pin("TopMetal1", "vhv", right / 2, sum(Y_VHV) / 2, half=2.0)
    pin("Metal1", "vss", 7.0, Y_RAIL)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    target = globals().get("only", "drv_stage")
    if target == "drv_slice":
        cell, ports = draw_slice(layout)
        draw = Drawing(layout, cell)
        for name, y in (("vbn", Y_VBN), ("inp", Y_IN_A), ("inn", Y_IN_B), ("vgn", Y_VGN), ("vgp", Y_VGP)):
            draw.label("Metal4", name, 1.0, y)
        draw.label("Metal3", "en", ports["en"], 0.0)
        draw.label("Metal3", "enb", ports["enb"], 0.0)
        draw.label("Metal3", "outn", ports["outs"]["outn"][0], SLICE_TOP)
        draw.label("Metal3", "outp", ports["outs"]["outp"][0], SLICE_TOP)
        draw.label("Metal1", "vss", 7.0, Y_RAIL)
    else:
        cell = draw_stage(layout)
    cell.name = target
    layout.write(out)
    print(f"out_bus_ohms = {OUT_BUS_OHMS:.3f}")


main()
