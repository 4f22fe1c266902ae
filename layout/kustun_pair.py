# ------------------------------------------------------------------------------
# kustun_pair.py    cross-coupled pair, common-centroid layout
# ------------------------------------------------------------------------------
import pya

# ---- sizes (um)
FINGER_W         = 20.5       # one finger of one pair device
GATE_L           = 0.45
FINGERS          = 8          # per device, two to a unit
CONT             = 0.16       # PCell contact column
CONT_GATE        = 0.11       # PCell contact-to-gate space
ACTIV_CONT       = 0.07       # PCell diffusion around a contact
RAIL_W           = 3.0        # VSS rails north and south of the array
RING_W           = 3.0        # VSS ring at the array's ends
SOURCE_STRAP_W   = 0.3        # Metal2 over each source column
DRAIN_STRIP_W    = 0.3        # Metal2 over each drain column
OWN_STRAP_W      = 0.84       # Metal3 to Metal5 in the drain's own half
GATE_LINE_W      = 0.8        # Metal3 line to the far gate heads
HEAD_GAP         = 0.5        # active edge to gate-head metal
LINE_GAP         = 0.5        # gate heads to the far-gate line
TM1_SPACE        = 4.0        # between the TP and TN buses
TM2_BAND         = 4.0        # TopMetal2 along the block's edge

LIBRARY = "SG13_dev"
GRID    = 0.005

# ---- layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PINS = {"Metal2": (10, 2), "TopMetal2": (134, 2)}
TEXTS = {"Metal2": (10, 25), "TopMetal2": (134, 25)}

VIA   = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22),
         "TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06), "Cont": (0.16, 0.18)}


def snap(value):
    return round(value / GRID) * GRID


def pattern(units):
    """Unit order with a 180-degree symmetry that swaps the two devices."""
    half = ("ABBA" * units)[:units]
    image = "".join("B" if unit == "A" else "A" for unit in reversed(half))
    return half + image


# ---- geometry
FINGER_PITCH = CONT + 2 * CONT_GATE + GATE_L
UNIT_PITCH   = 2 * FINGER_PITCH
UNITS        = FINGERS // 2
ORDER        = pattern(UNITS)
W            = FINGER_W
SOURCE_X     = ACTIV_CONT + CONT / 2                # first column centre in a PCell
DRAIN_X      = SOURCE_X + FINGER_PITCH              # unit centre
POLY_X       = SOURCE_X + CONT / 2 + CONT_GATE      # first gate's left edge

ARRAY_X0 = -FINGER_PITCH                                              # left dummy
ARRAY_X1 = 2 * UNITS * UNIT_PITCH + FINGER_PITCH + 2 * SOURCE_X      # right dummy
CENTRE_X = (ARRAY_X0 + ARRAY_X1) / 2
CENTRE_Y = W / 2

HEAD_Y0  = W + HEAD_GAP      # heads' metal starts
HEAD_Y1  = HEAD_Y0 + 0.8
BAR_Y1   = HEAD_Y0 + 0.5     # poly bar ends
CONT_Y0  = HEAD_Y0 + 0.15    # contact row
LINE_Y0  = HEAD_Y1 + LINE_GAP
LINE_Y1  = LINE_Y0 + GATE_LINE_W
RAIL_Y0  = LINE_Y1 + 0.45
RAIL_Y1  = RAIL_Y0 + RAIL_W
EDGE_Y   = RAIL_Y1

LINE_X0  = ARRAY_X1 + 0.6    # east riser of the TN line
LINE_X1  = LINE_X0 + GATE_LINE_W
RING_X1  = LINE_X1 + 0.5 + RING_W
RING_X0  = 2 * CENTRE_X - RING_X1
OWN_Y0   = CENTRE_Y + TM1_SPACE / 2               # drain's own half begins


# ---- shape lists
class Shapes:
    def __init__(self):
        self.items = []

    def box(self, layer, x0, y0, x1, y1):
        self.items.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def vias(self, layer, x0, y0, x1, y1):
        """An array of cuts spread evenly inside the given area."""
        size, space = VIA[layer]
        columns = int((x1 - x0 + space) / (size + space) + 1e-6)
        rows    = int((y1 - y0 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        step = size + space
        left   = x0 + (x1 - x0 - (columns * step - space)) / 2
        bottom = y0 + (y1 - y0 - (rows * step - space)) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * step)
                y = snap(bottom + row * step)
                self.box(layer, x, y, x + size, y + size)

    def image(self, centre_x, centre_y):
        """The same shapes turned by 180 degrees about a point."""
        turned = Shapes()
        for layer, (x0, y0, x1, y1) in self.items:
            turned.box(layer, 2 * centre_x - x1, 2 * centre_y - y1, 2 * centre_x - x0, 2 * centre_y - y0)
        return turned

    def moved(self, dx):
        shifted = Shapes()
        for layer, (x0, y0, x1, y1) in self.items:
            shifted.box(layer, x0 + dx, y0, x1 + dx, y1)
        return shifted

    def add(self, other):
        self.items.extend(other.items)


def mirror_y(shapes):
    """North-side shapes copied to the south side of the array."""
    copy = Shapes()
    for layer, (x0, y0, x1, y1) in shapes.items:
        copy.box(layer, x0, W - y1, x1, W - y0)
    return copy


# ---- one unit, drawn as device A (drain to TP in the north half)
def gate_head(stack_top):
    """North gate head of a unit: poly bar, contacts and a via stack up to stack_top."""
    head = Shapes()
    bar_x0, bar_x1 = POLY_X, POLY_X + FINGER_PITCH + GATE_L
    head.box("GatPoly", bar_x0, W + 0.18, bar_x1, BAR_Y1)
    head.vias("Cont", bar_x0 + 0.07, CONT_Y0, bar_x1 - 0.07, CONT_Y0 + CONT)
    head.box("Metal1", DRAIN_X - 0.47, HEAD_Y0, DRAIN_X + 0.47, HEAD_Y1)
    head.vias("Via1", DRAIN_X - 0.095, HEAD_Y0 + 0.1, DRAIN_X + 0.095, HEAD_Y1 - 0.1)
    metals = ["Metal2", "Metal3", "Metal4", "Metal5"]
    metals = metals[:metals.index(stack_top) + 1]
    for metal in metals:
        head.box(metal, DRAIN_X - 0.31, HEAD_Y0, DRAIN_X + 0.31, HEAD_Y1)
    for cut in ("Via2", "Via3", "Via4")[:len(metals) - 1]:
        head.vias(cut, DRAIN_X - 0.095, HEAD_Y0 + 0.1, DRAIN_X + 0.095, HEAD_Y1 - 0.1)
    return head


def unit_a():
    unit = Shapes()

    # drain column on Metal1 and Metal2 over the whole finger
    unit.box("Metal1", DRAIN_X - 0.13, 0, DRAIN_X + 0.13, W)
    unit.box("Metal2", DRAIN_X - DRAIN_STRIP_W / 2, 0, DRAIN_X + DRAIN_STRIP_W / 2, W)
    unit.vias("Via1", DRAIN_X - 0.095, 0.1, DRAIN_X + 0.095, W - 0.1)

    # The stack to TopMetal1 stays in the drain's own half, under its own
    # bus, so that no TP wire above Metal2 runs beside or under a TN one.
    half = OWN_STRAP_W / 2
    for metal in ("Metal3", "Metal4", "Metal5"):
        unit.box(metal, DRAIN_X - half, OWN_Y0, DRAIN_X + half, W)
    unit.vias("Via2", DRAIN_X - 0.095, OWN_Y0 + 0.05, DRAIN_X + 0.095, W - 0.05)
    unit.vias("Via3", DRAIN_X - 0.31, OWN_Y0 + 0.05, DRAIN_X + 0.31, W - 0.05)
    unit.vias("Via4", DRAIN_X - 0.31, OWN_Y0 + 0.05, DRAIN_X + 0.31, W - 0.05)
    unit.vias("TopVia1", DRAIN_X - 0.21, OWN_Y0 + 0.42, DRAIN_X + 0.21, W - 0.1)

    # far head (north) reaches the gate line on Metal3
    far = gate_head("Metal2")
    far.box("Metal2", DRAIN_X - 0.31, HEAD_Y0, DRAIN_X + 0.31, LINE_Y1)
    far.vias("Via2", DRAIN_X - 0.095, LINE_Y0 + 0.1, DRAIN_X + 0.095, LINE_Y1 - 0.1)
    unit.add(far)

    # own head (south) goes straight up to TopMetal1
    own = gate_head("Metal5")
    own.vias("TopVia1", DRAIN_X - 0.21, HEAD_Y0 + 0.19, DRAIN_X + 0.21, HEAD_Y1 - 0.19)
    unit.add(mirror_y(own))
    return unit


def source_column(x):
    column = Shapes()
    column.box("Metal1", x - 0.13, 0, x + 0.13, W)
    column.vias("Via1", x - 0.095, 0.1, x + 0.095, W - 0.1)
    column.box("Metal2", x - SOURCE_STRAP_W / 2, -RAIL_Y0 + W, x + SOURCE_STRAP_W / 2, RAIL_Y0)
    return column


def dummy_left():
    """Left dummy: gate, source and drain on VSS, heads on both ends."""
    dummy = Shapes()
    outer = ARRAY_X0 + SOURCE_X
    poly_x0 = ARRAY_X0 + POLY_X
    dummy.add(source_column(outer))
    north = Shapes()
    north.box("GatPoly", poly_x0, W + 0.18, poly_x0 + GATE_L, BAR_Y1)
    north.vias("Cont", poly_x0 + 0.07, CONT_Y0, poly_x0 + GATE_L - 0.07, CONT_Y0 + CONT)
    north.box("Metal1", outer - 0.13, W, poly_x0 + GATE_L - 0.12, BAR_Y1 - 0.04)
    dummy.add(north)
    dummy.add(mirror_y(north))
    return dummy


# ---- TN line to the far heads of A, and its riser to TopMetal1
def tn_line():
    line = Shapes()
    first_a = ORDER.index("A") * UNIT_PITCH + DRAIN_X
    line.box("Metal3", first_a - 0.31, LINE_Y0, LINE_X1, LINE_Y1)
    riser_y0 = 1.0
    riser_y1 = CENTRE_Y - TM1_SPACE / 2 - 0.52
    line.box("Metal3", LINE_X0, riser_y0, LINE_X1, LINE_Y1)
    for cut, metal in (("Via3", "Metal4"), ("Via4", "Metal5")):
        line.box(metal, LINE_X0, riser_y0, LINE_X1, riser_y1)
        line.vias(cut, LINE_X0 + 0.05, riser_y0 + 0.05, LINE_X1 - 0.05, riser_y1 - 0.05)
    line.vias("TopVia1", LINE_X0 + 0.1, riser_y0 + 0.1, LINE_X1 - 0.1, riser_y1 - 0.1)
    return line


# ---- VSS rails, ring and substrate ties
def rails():
    ring = Shapes()
    ring.box("Metal2", RING_X0, RAIL_Y0, RING_X1, RAIL_Y1)
    ring.box("Metal2", RING_X0, W - RAIL_Y1, RING_X1, W - RAIL_Y0)
    ring.box("Metal2", RING_X0, W - RAIL_Y1, RING_X0 + RING_W, RAIL_Y1)
    ring.box("Metal2", RING_X1 - RING_W, W - RAIL_Y1, RING_X1, RAIL_Y1)
    return ring


def top_buses():
    buses = Shapes()
    x0, x1 = RING_X0 + RING_W, RING_X1 - RING_W
    buses.box("TopMetal1", x0, OWN_Y0, x1, EDGE_Y)
    tm2_y0 = EDGE_Y - TM2_BAND
    buses.box("TopMetal2", x0, tm2_y0, x1, EDGE_Y)
    buses.vias("TopVia2", x0 + 0.5, tm2_y0 + 0.5, x1 - 0.5, EDGE_Y - 0.5)
    return buses


# ---- drawing
def build(layout):
    body = layout.create_cell("kustun_pair_body")
    shapes = Shapes()

    unit_cell = layout.create_cell("nmosHV", LIBRARY, {
        "w": f"{2 * FINGER_W:g}u", "l": f"{GATE_L:g}u", "ng": "2"})
    dummy_cell = layout.create_cell("nmosHV", LIBRARY, {
        "w": f"{FINGER_W:g}u", "l": f"{GATE_L:g}u", "ng": "1"})
    dbu = layout.dbu

    def place(cell, transformation):
        body.insert(pya.CellInstArray(cell.cell_index(), transformation))

    # The PCells are never turned: their contact rows are not quite symmetric
    # end to end, and shared columns must overlap exactly. The unit is
    # symmetric side to side, so B's turned wiring still lands on it.
    drawn_a = unit_a()
    for index, device in enumerate(ORDER):
        x = index * UNIT_PITCH
        place(unit_cell, pya.Trans(0, False, round(x / dbu), 0))
        if device == "A":
            shapes.add(drawn_a.moved(x))
        else:
            shapes.add(drawn_a.moved(x).image(x + DRAIN_X, CENTRE_Y))

    for column in range(2 * UNITS + 1):
        shapes.add(source_column(column * UNIT_PITCH + SOURCE_X))

    place(dummy_cell, pya.Trans(0, False, round(ARRAY_X0 / dbu), 0))
    place(dummy_cell, pya.Trans(2, True, round((2 * CENTRE_X - ARRAY_X0) / dbu), 0))
    dummies = dummy_left()
    shapes.add(dummies)
    shapes.add(dummies.image(CENTRE_X, CENTRE_Y))

    line = tn_line()
    shapes.add(line)
    shapes.add(line.image(CENTRE_X, CENTRE_Y))

    shapes.add(rails())
    buses = top_buses()
    shapes.add(buses)
    shapes.add(buses.image(CENTRE_X, CENTRE_Y))

    # one thick-oxide region over the array and its gate heads
    shapes.box("ThickGateOx", ARRAY_X0 - 0.27, W - BAR_Y1 - 0.34, ARRAY_X1 + 0.27, BAR_Y1 + 0.34)

    # substrate ties under the rails and the ring's ends
    tie_length = RING_X1 - RING_X0 - 1.0
    tie_row = layout.create_cell("ptap1", LIBRARY, {"w": f"{tie_length:g}u", "l": "1u"})
    row_y = (RAIL_Y0 + RAIL_Y1) / 2 - 0.5
    tie_side = layout.create_cell("ptap1", LIBRARY, {"w": "1u", "l": f"{2 * row_y - W:g}u"})
    for x, y, cell in ((RING_X0 + 0.5, row_y, tie_row),
                       (RING_X0 + 0.5, W - row_y - 1.0, tie_row),
                       (RING_X0 + 0.5, W - row_y, tie_side),
                       (RING_X1 - 1.5, W - row_y, tie_side)):
        place(cell, pya.Trans(0, False, round(x / dbu), round(y / dbu)))
    for x0, y0, x1, y1 in ((RING_X0 + 0.5, row_y, RING_X1 - 0.5, row_y + 1.0),
                           (RING_X0 + 0.5, W - row_y - 1.0, RING_X1 - 0.5, W - row_y),
                           (RING_X0 + 0.5, W - row_y, RING_X0 + 1.5, row_y),
                           (RING_X1 - 1.5, W - row_y, RING_X1 - 0.5, row_y)):
        shapes.vias("Via1", x0 + 0.35, y0 + 0.35, x1 - 0.35, y1 - 0.35)

    # Metal1 bridges where the side ties meet the rows, closing a notch
    for x0 in (RING_X0 + 0.5, RING_X1 - 1.5):
        for y in (row_y, W - row_y):
            shapes.box("Metal1", x0 + 0.08, y - 0.3, x0 + 0.92, y + 0.3)

    for layer, (x0, y0, x1, y1) in shapes.items:
        index = layout.layer(*LAYERS[layer])
        body.shapes(index).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    return body


def label(cell, layout, metal, name, x0, y0, x1, y1):
    pin = layout.layer(*PINS[metal])
    text = layout.layer(*TEXTS[metal])
    cell.shapes(pin).insert(pya.DBox(x0, y0, x1, y1))
    cell.shapes(text).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("kustun_pair")
    body = build(layout)

    # turn the block so that TP faces west and TN east
    top.insert(pya.CellInstArray(body.cell_index(), pya.Trans(1, False, 0, 0)))
    top.flatten(1, True)

    # ports on the west and east edges and on the ring's south side
    west, east = -EDGE_Y, -(W - EDGE_Y)
    mid = CENTRE_X
    label(top, layout, "TopMetal2", "TP", west, mid - 2.0, west + 2.0, mid + 2.0)
    label(top, layout, "TopMetal2", "TN", east - 2.0, mid - 2.0, east, mid + 2.0)
    label(top, layout, "Metal2", "VSS", -CENTRE_Y - 1.0, RING_X0, -CENTRE_Y + 1.0, RING_X0 + RING_W)

    # lower-left corner at the origin
    corner = top.bbox()
    top.transform(pya.Trans(-corner.left, -corner.bottom))
    layout.write(output)


main()
