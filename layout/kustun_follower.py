# ------------------------------------------------------------------------------
# kustun_follower.py    centre-tap follower, source resistor and enable
# ------------------------------------------------------------------------------
import pya

# ---- sizes (um)
FOLLOWER_W       = 320.0
FOLLOWER_FINGERS = 16
SWITCH_W         = 400.0
SWITCH_FINGERS   = 20
GATE_L           = 0.45
RESISTOR_W       = 10.0       # one rppd bar, three in parallel
RESISTOR_L       = 2.0
RESISTORS        = 3
RESISTOR_SPACE   = 1.0
CONT             = 0.16       # PCell contact column
CONT_GATE        = 0.11       # PCell contact-to-gate space
ACTIV_CONT       = 0.07       # PCell diffusion around a contact
STRIP_W          = 0.5        # Metal2 and Metal3 over each column
BUS_H            = 3.0        # Metal2 and Metal3 buses on the current path
BUS_GAP          = 1.0        # active edge to the bus it does not join
GATE_WIRE_W      = 0.6        # Metal2 from a gate bar to its port
TIE_W            = 1.0
TIE_MARGIN       = 1.5        # buses to the substrate ties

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
PINS  = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# cut size, space, and the wider space of an array above 3 by 3 (V1.b1, Vn.b1)
VIA = {"Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29), "Via3": (0.19, 0.22, 0.29),
       "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06),
       "Cont": (0.16, 0.18, 0.20)}


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    def __init__(self):
        self.items = []
        self.cuts = {}

    def box(self, layer, x0, y0, x1, y1):
        self.items.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def vias(self, layer, x0, y0, x1, y1):
        """An array of cuts spread evenly inside the given area; returns the count."""
        size, space, wide = VIA[layer]

        def fit(length, gap):
            return int((length + gap) / (size + gap) + 1e-6)

        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        column_space = space
        if columns > 3 and rows > 3:
            column_space = wide
            columns = fit(x1 - x0, wide)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left   = x0 + (x1 - x0 - (columns * (size + column_space) - column_space)) / 2
        bottom = y0 + (y1 - y0 - (rows * (size + space) - space)) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + column_space))
                y = snap(bottom + row * (size + space))
                self.box(layer, x, y, x + size, y + size)
        self.cuts[layer] = self.cuts.get(layer, 0) + columns * rows
        return columns * rows


# ---- geometry
FINGER_PITCH = CONT + 2 * CONT_GATE + GATE_L
COLUMN_X     = ACTIV_CONT + CONT / 2          # first column centre in a PCell
POLY_X       = COLUMN_X + CONT / 2 + CONT_GATE
FINGER_W     = FOLLOWER_W / FOLLOWER_FINGERS
SWITCH_FINGER_W = SWITCH_W / SWITCH_FINGERS

ROW_W    = RESISTORS * RESISTOR_W + (RESISTORS - 1) * RESISTOR_SPACE
CENTRE_X = ROW_W / 2


def device_width(fingers):
    return fingers * FINGER_PITCH + 2 * COLUMN_X


# vertical stack, bottom to top
CT_BUS_Y0     = 0.0
CT_BUS_Y1     = BUS_H
SWITCH_Y0     = CT_BUS_Y1 + BUS_GAP
SWITCH_Y1     = SWITCH_Y0 + SWITCH_FINGER_W
MID_BUS_Y0    = SWITCH_Y1 + BUS_GAP
MID_BUS_Y1    = MID_BUS_Y0 + BUS_H
RESISTOR_Y0   = MID_BUS_Y1 + 0.13               # body, its lower head under the mid bus
RESISTOR_Y1   = RESISTOR_Y0 + RESISTOR_L
SRC_BUS_Y0    = RESISTOR_Y1 + 0.13
SRC_BUS_Y1    = SRC_BUS_Y0 + BUS_H
FOLLOWER_Y0   = SRC_BUS_Y1 + BUS_GAP
FOLLOWER_Y1   = FOLLOWER_Y0 + FINGER_W
VDD_BUS_Y0    = FOLLOWER_Y1 + BUS_GAP
VDD_BUS_Y1    = VDD_BUS_Y0 + BUS_H

TIE_X0 = -TIE_MARGIN - TIE_W
TIE_X1 = ROW_W + TIE_MARGIN + TIE_W
TIE_Y0 = CT_BUS_Y0 - TIE_MARGIN - TIE_W
TIE_Y1 = VDD_BUS_Y1 + TIE_MARGIN + TIE_W


# ---- one transistor: columns, strips to its buses, gate bar to a port
def transistor(shapes, x0, y0, width, fingers, up_bus_y, down_bus_y, gate_y_port):
    """Odd columns (drains) reach the bus above, even ones (sources) the bus below."""
    y1 = y0 + width
    for column in range(fingers + 1):
        x = x0 + COLUMN_X + column * FINGER_PITCH
        shapes.box("Metal1", x - 0.13, y0, x + 0.13, y1)
        shapes.vias("Via1", x - 0.095, y0 + 0.1, x + 0.095, y1 - 0.1)
        shapes.vias("Via2", x - 0.095, y0 + 0.1, x + 0.095, y1 - 0.1)
        if column % 2:
            bottom, top = y0, up_bus_y
        else:
            bottom, top = down_bus_y, y1
        for metal in ("Metal2", "Metal3"):
            shapes.box(metal, x - STRIP_W / 2, bottom, x + STRIP_W / 2, top)

    # gate bar above the active, crossed by the drain strips
    poly_x0 = x0 + POLY_X
    poly_x1 = x0 + POLY_X + (fingers - 1) * FINGER_PITCH + GATE_L
    shapes.box("GatPoly", poly_x0, y1 + 0.18, poly_x1, y1 + 0.68)
    for finger in range(fingers):
        left = poly_x0 + finger * FINGER_PITCH
        shapes.vias("Cont", left + 0.07, y1 + 0.35, left + GATE_L - 0.07, y1 + 0.51)
    shapes.box("Metal1", poly_x0, y1 + 0.3, TIE_X1 - TIE_W - 0.5, y1 + 0.56)

    # gate wire to the east edge on Metal2, clear of the buses
    x_via = ROW_W + 0.4
    shapes.box("Metal1", x_via, y1 + 0.3 - 0.17, x_via + 0.6, y1 + 0.56 + 0.17)
    shapes.vias("Via1", x_via + 0.05, y1 + 0.18, x_via + 0.55, y1 + 0.68)
    shapes.box("Metal2", x_via, gate_y_port - GATE_WIRE_W / 2, TIE_X1, gate_y_port + GATE_WIRE_W / 2)

    # one thick-oxide region over the device and its gate bar
    shapes.box("ThickGateOx", x0 - 0.27, y0 - 0.52, x0 + device_width(fingers) + 0.27, y1 + 1.0)


def bus(shapes, y0, y1, x0=0.0, x1=ROW_W):
    for metal in ("Metal2", "Metal3"):
        shapes.box(metal, x0, y0, x1, y1)
    return shapes.vias("Via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def stack_to_top(shapes, y0, y1, top):
    """Metal3 bus up to TopMetal1, or on to TopMetal2, over the bus's length."""
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        shapes.box(metal, 0, y0, ROW_W, y1)
    shapes.vias("Via3", 0.1, y0 + 0.1, ROW_W - 0.1, y1 - 0.1)
    shapes.vias("Via4", 0.1, y0 + 0.1, ROW_W - 0.1, y1 - 0.1)
    shapes.vias("TopVia1", 0.45, y0 + 0.45, ROW_W - 0.45, y1 - 0.45)
    if top == "TopMetal2":
        shapes.box("TopMetal2", 0, y0, ROW_W, y1)
        shapes.vias("TopVia2", 0.5, y0 + 0.5, ROW_W - 0.5, y1 - 0.5)


# ---- drawing
def build(layout, top):
    shapes = Shapes()
    dbu = layout.dbu

    def place(cell, x, y):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, round(x / dbu), round(y / dbu))))

    follower = layout.create_cell("nmosHV", LIBRARY, {
        "w": f"{FOLLOWER_W:g}u", "l": f"{GATE_L:g}u", "ng": f"{FOLLOWER_FINGERS}"})
    switch = layout.create_cell("nmosHV", LIBRARY, {
        "w": f"{SWITCH_W:g}u", "l": f"{GATE_L:g}u", "ng": f"{SWITCH_FINGERS}"})
    resistor = layout.create_cell("rppd", LIBRARY, {
        "w": f"{RESISTOR_W:g}u", "l": f"{RESISTOR_L:g}u"})

    # follower: drains up to VDD, sources down to src
    follower_x = snap(CENTRE_X - device_width(FOLLOWER_FINGERS) / 2)
    place(follower, follower_x, FOLLOWER_Y0)
    transistor(shapes, follower_x, FOLLOWER_Y0, FINGER_W, FOLLOWER_FINGERS,
               VDD_BUS_Y0, SRC_BUS_Y1, FOLLOWER_Y1 + 0.43)

    # enable switch: drains up to mid, sources down to CT
    switch_x = snap(CENTRE_X - device_width(SWITCH_FINGERS) / 2)
    place(switch, switch_x, SWITCH_Y0)
    transistor(shapes, switch_x, SWITCH_Y0, SWITCH_FINGER_W, SWITCH_FINGERS,
               MID_BUS_Y0, CT_BUS_Y1, SWITCH_Y1 + 0.43)

    # source resistor: three bars, upper heads on src, lower heads on mid
    for index in range(RESISTORS):
        x = index * (RESISTOR_W + RESISTOR_SPACE)
        place(resistor, x, RESISTOR_Y0)
        for head_y0, head_y1 in ((RESISTOR_Y0 - 0.43, RESISTOR_Y0 - 0.13),
                                 (RESISTOR_Y1 + 0.13, RESISTOR_Y1 + 0.43)):
            shapes.vias("Via1", x + 0.1, head_y0 + 0.05, x + RESISTOR_W - 0.1, head_y1 - 0.05)

    # buses on the current path
    bus(shapes, VDD_BUS_Y0, VDD_BUS_Y1)
    bus(shapes, SRC_BUS_Y0, SRC_BUS_Y1)
    bus(shapes, MID_BUS_Y0, MID_BUS_Y1)
    bus(shapes, CT_BUS_Y0, CT_BUS_Y1)
    stack_to_top(shapes, VDD_BUS_Y0, VDD_BUS_Y1, "TopMetal1")
    stack_to_top(shapes, CT_BUS_Y0, CT_BUS_Y1, "TopMetal2")

    # substrate ties around the block, joined on Metal1 at the corners
    side = layout.create_cell("ptap1", LIBRARY, {"w": f"{TIE_W:g}u", "l": f"{TIE_Y1 - TIE_Y0 - 2 * TIE_W:g}u"})
    row = layout.create_cell("ptap1", LIBRARY, {"w": f"{TIE_X1 - TIE_X0:g}u", "l": f"{TIE_W:g}u"})
    place(row, TIE_X0, TIE_Y0)
    place(row, TIE_X0, TIE_Y1 - TIE_W)
    place(side, TIE_X0, TIE_Y0 + TIE_W)
    place(side, TIE_X1 - TIE_W, TIE_Y0 + TIE_W)
    for x in (TIE_X0, TIE_X1 - TIE_W):
        for y in (TIE_Y0 + TIE_W, TIE_Y1 - TIE_W):
            shapes.box("Metal1", x + 0.08, y - 0.3, x + TIE_W - 0.08, y + 0.3)

    for layer, (x0, y0, x1, y1) in shapes.items:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    return shapes


def label(cell, layout, metal, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*PINS[metal])).insert(pya.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(*TEXTS[metal])).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("kustun_follower")
    build(layout, top)

    # VDD and CT on the top metals at the north and south edges, gates at the east edge
    label(top, layout, "TopMetal1", "VDD", CENTRE_X - 2.0, VDD_BUS_Y0, CENTRE_X + 2.0, VDD_BUS_Y1)
    label(top, layout, "TopMetal2", "CT", CENTRE_X - 2.0, CT_BUS_Y0, CENTRE_X + 2.0, CT_BUS_Y1)
    for name, y in (("VCNT2", FOLLOWER_Y1 + 0.43), ("EN_HV", SWITCH_Y1 + 0.43)):
        label(top, layout, "Metal2", name, TIE_X1 - 0.6, y - GATE_WIRE_W / 2, TIE_X1, y + GATE_WIRE_W / 2)
    label(top, layout, "Metal1", "VSS", TIE_X0 + 0.13, CENTRE_X - 1.0, TIE_X0 + TIE_W - 0.13, CENTRE_X + 1.0)

    # lower-left corner at the origin
    corner = top.bbox()
    top.transform(pya.Trans(-corner.left, -corner.bottom))
    layout.write(output)


main()
