# ------------------------------------------------------------------------------
# kustun_core.py    drawn VCO core and its tank route
# ------------------------------------------------------------------------------
from pathlib import Path

import pya

# ==============================================================================
# Sizes (um)
# ==============================================================================
STRAP_W        = 30.0     # TopMetal2 from a coil port to the spine's middle, the widest without slits
STUB_W         = 12.0     # TopMetal2 from the strap to the pair's edge band
CT_W           = 10.0     # TopMetal2 from the follower's CT bus to the coil
VSS_W          = 6.0      # Metal2 plate and band, 9 mA
VSS_STRAP_W    = 6.0      # Metal2 from the pair's ring to the varactor's ring
VDD_W          = 5.0      # Metal3 and Metal4 band, 9 mA
VCNT1_W        = 2.0      # Metal2 from the varactor's rail
PAIR_GAP       = 2.0      # varactor ring to pair
M2_WIDE_SPACE  = 0.6      # VSS plate to the follower's VDD bus
EDGE           = 2.0      # outermost shape to the core's edge
PORT           = 2.0      # depth of a pin box from the edge

GRID = 0.005

# ---- via cuts: size, space, space in an array above 3 by 3, metal enclosure
VIA = {"Via1": (0.19, 0.22, 0.29, 0.05), "Via3": (0.19, 0.22, 0.29, 0.05)}

# ==============================================================================
# Layers
# ==============================================================================
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
PINS  = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2),
         "TopMetal2": (134, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25),
         "TopMetal2": (134, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
BLOCKS = Path(output).resolve().parent


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[name])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def cuts(cell, name, x0, y0, x1, y1):
    """Evenly spread cuts inside a metal overlap x0..x1, y0..y1."""
    size, space, wide, enclosure = VIA[name]
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure

    def fit(length, gap):
        return int((length + gap) / (size + gap) + 1e-6)

    columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    column_space, row_space = space, space
    if columns > 3 and rows > 3:
        column_space, row_space = wide, wide
        columns, rows = fit(x1 - x0, wide), fit(y1 - y0, wide)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    left = x0 + (x1 - x0 - columns * (size + column_space) + column_space) / 2
    bottom = y0 + (y1 - y0 - rows * (size + row_space) + row_space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * (size + column_space)), snap(bottom + row * (size + row_space))
            box(cell, name, x, y, x + size, y + size)


def label(cell, metal, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*PINS[metal])).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    cell.shapes(layout.layer(*TEXTS[metal])).insert(
        pya.DText(name, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


# ==============================================================================
# Blocks, read from their own GDS
# ==============================================================================
class Block:
    """A placed block; its shapes and ports are read back in the core's frame."""

    def __init__(self, name):
        options = pya.LoadLayoutOptions()
        options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
        layout.read(str(BLOCKS / f"{name}.gds"), options)
        self.cell = layout.cell(name)
        self.trans = pya.DTrans()

    def place(self, trans):
        self.trans = trans

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)

    def metal(self, name):
        local = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        return local.transformed(self.trans.to_itype(layout.dbu))

    def port(self, metal, name):
        """The pin box under the port's text."""
        texts = self.cell.shapes(layout.layer(*TEXTS[metal]))
        pins = self.cell.shapes(layout.layer(*PINS[metal]))
        for text in texts.each():
            if text.is_text() and text.text_string == name:
                point = pya.DPoint() + text.dtext.trans.disp
                for pin in pins.each():
                    if pin.dbbox().contains(point):
                        return pin.dbbox().transformed(self.trans)
        raise SystemExit(f"{self.cell.name} has no {name} pin on {metal}")

    def piece(self, metal, name):
        """Bounding box of the merged metal under a port's text."""
        point = self.port(metal, name).center()
        dbu = layout.dbu
        for polygon in self.metal(metal).each():
            if polygon.inside(pya.Point(round(point.x / dbu), round(point.y / dbu))):
                return polygon.bbox().to_dtype(dbu)
        raise SystemExit(f"{self.cell.name}: no {metal} under {name}")

    def column(self, metal, x, y0, y1):
        """Pieces of a metal crossing a thin column at x, bottom to top."""
        dbu = layout.dbu
        probe = pya.Region(pya.DBox(x - 0.05, y0, x + 0.05, y1).to_itype(dbu))
        pieces = [polygon.bbox().to_dtype(dbu) for polygon in (self.metal(metal) & probe).merged().each()]
        return sorted(pieces, key=lambda piece: piece.bottom)

    def span(self, metal, piece):
        """Full extent along x of the metal that a column piece belongs to, within its rows."""
        dbu = layout.dbu
        probe = pya.Region(pya.DBox(self.bbox().left, piece.bottom, self.bbox().right, piece.top).to_itype(dbu))
        for polygon in (self.metal(metal) & probe).merged().each():
            found = polygon.bbox().to_dtype(dbu)
            if found.left <= piece.left and piece.right <= found.right:
                return found
        raise SystemExit(f"{self.cell.name}: no {metal} span at {piece}")

    def spine(self, name):
        """Extent of the TopMetal2 under a port's pin box, over the block's height."""
        pin, outline = self.port("TopMetal2", name), self.bbox()
        probe = pya.Region(pya.DBox(pin.left, outline.bottom, pin.right, outline.top).to_itype(layout.dbu))
        return (self.metal("TopMetal2") & probe).bbox().to_dtype(layout.dbu)


core = layout.create_cell("kustun_core")
varactor = Block("kustun_varactor")
pair = Block("kustun_pair")
follower = Block("kustun_follower")

# ==============================================================================
# Floorplan: varactor at the south, pair above it, follower at the coil edge
# ==============================================================================
# Every block is centred on its own TP/TN or CT axis, which becomes x = 0.
local_tp, local_tn = varactor.port("TopMetal2", "TP"), varactor.port("TopMetal2", "TN")
axis = (local_tp.left + local_tn.right) / 2
varactor.place(pya.DTrans(snap(-axis), snap(EDGE - varactor.cell.dbbox().bottom)))
varactor_box = varactor.bbox()

local_tp, local_tn = pair.port("TopMetal2", "TP"), pair.port("TopMetal2", "TN")
axis = (local_tp.left + local_tn.right) / 2
pair.place(pya.DTrans(snap(-axis), snap(varactor_box.top + PAIR_GAP - pair.cell.dbbox().bottom)))
pair_box = pair.bbox()

# The pair's Metal2 ring is VSS. Its north side starts the VSS plate, which
# runs under the follower's substrate ring and joins it.
ring = pair.column("Metal2", 0.0, pair_box.bottom, pair_box.top)
ring_south, ring_north = ring[0], ring[-1]
plate_y0, plate_y1 = ring_north.bottom, ring_north.bottom + VSS_W

# Mirrored about the x axis, the follower has CT at the coil edge and VDD
# towards the pair. It sits as low as the VDD bus's space to the plate allows.
follower.place(pya.DTrans(0, True, 0.0, 0.0))
vdd_bus = follower.piece("TopMetal1", "VDD")
local_ct = follower.port("TopMetal2", "CT")
follower_y = snap(plate_y1 + M2_WIDE_SPACE - vdd_bus.bottom)
follower.place(pya.DTrans(0, True, snap(-local_ct.center().x), follower_y))
follower_box = follower.bbox()
if follower_box.bottom < pair_box.top + 0.5:
    raise SystemExit("follower overlaps the pair")

for block in (varactor, pair, follower):
    core.insert(pya.DCellInstArray(block.cell.cell_index(), block.trans))

# ---- core outline
spine_tp, spine_tn = varactor.spine("TP"), varactor.spine("TN")
if abs(spine_tp.right + spine_tn.left) > 0.01 or abs(spine_tp.left + spine_tn.right) > 0.01:
    raise SystemExit("the varactor's spines are not mirror images about its axis")

north = snap(max(follower_box.top, pair_box.top) + EDGE)
west = snap(min(spine_tp.right - STRAP_W, varactor_box.left) - EDGE)
east, south = -west, 0.0


# ==============================================================================
# Tank route, drawn for TP and mirrored for TN
# ==============================================================================
def mirrored(x0, y0, x1, y1):
    return (-x1, y0, -x0, y1)


middle = max(varactor.port("TopMetal2", "TP").center().y, varactor.port("TopMetal2", "TN").center().y)
band = pair.piece("TopMetal2", "TP")
band_y = pair.port("TopMetal2", "TP").center().y
if STUB_W > band.height():
    raise SystemExit("the stub is wider than the pair's edge band")

# The strap widens the spine outwards from its middle to its top, where the
# feed current is largest, and runs on to the coil port.
strap = (spine_tp.right - STRAP_W, middle, spine_tp.right, north)
stub = (spine_tp.right - 1.0, band_y - STUB_W / 2, band.right, band_y + STUB_W / 2)
for shape in (strap, stub):
    box(core, "TopMetal2", *shape)
    box(core, "TopMetal2", *mirrored(*shape))

# coil ports, where the buffer and the detector tap the tank too
for name, (x0, _, x1, _) in (("TP", strap), ("TN", mirrored(*strap))):
    label(core, "TopMetal2", name, x0, north - PORT, x1, north)

# ---- centre tap
ct_bus = follower.piece("TopMetal2", "CT")
box(core, "TopMetal2", -CT_W / 2, ct_bus.bottom, CT_W / 2, north)
label(core, "TopMetal2", "CT", -CT_W / 2, north - PORT, CT_W / 2, north)

# ==============================================================================
# VSS: pair ring, follower ring and varactor ring, out at the west edge
# ==============================================================================
box(core, "Metal2", west, plate_y0, pair_box.right, plate_y1)
follower_ring = follower.column("Metal1", 0.0, follower_box.bottom, follower_box.top)[0]
follower_ring = follower.span("Metal1", follower_ring)
if not (plate_y0 < follower_ring.bottom and follower_ring.top < plate_y1):
    raise SystemExit("the follower's substrate ring misses the VSS plate")
ring_x = min(pair_box.right, follower_ring.right) - 0.5
cuts(core, "Via1", -ring_x, follower_ring.bottom, ring_x, follower_ring.top)
label(core, "Metal2", "VSS", west, plate_y0, west + PORT, plate_y1)

varactor_ring = varactor.column("Metal1", 0.0, varactor_box.bottom, varactor_box.top)[-1]
box(core, "Metal2", -VSS_STRAP_W / 2, varactor_ring.bottom, VSS_STRAP_W / 2, ring_south.top)
cuts(core, "Via1", -VSS_STRAP_W / 2, varactor_ring.bottom, VSS_STRAP_W / 2, varactor_ring.top)

# ==============================================================================
# VDD, VCNT2 and EN_HV out at the east edge, VCNT1 at the south edge
# ==============================================================================
# The band joins the VDD bus's Metal3 and Metal4 at its east end.
vdd_bus = follower.piece("TopMetal1", "VDD")
vdd_y0, vdd_y1 = vdd_bus.top - VDD_W, vdd_bus.top
for metal in ("Metal3", "Metal4"):
    box(core, metal, vdd_bus.right - 1.0, vdd_y0, east, vdd_y1)
cuts(core, "Via3", vdd_bus.right + 0.5, vdd_y0, east - 0.5, vdd_y1)
label(core, "Metal3", "VDD", east - PORT, vdd_y0, east, vdd_y1)

for name in ("VCNT2", "EN_HV"):
    pin = follower.port("Metal2", name)
    box(core, "Metal2", pin.left, pin.bottom, east, pin.top)
    label(core, "Metal2", name, east - PORT, pin.bottom, east, pin.top)

# The wire drops onto the varactor's own VCNT1 pin box, on its south rail.
rail = varactor.port("Metal1", "VCNT1")
rail_x = rail.center().x
box(core, "Metal2", rail_x - VCNT1_W / 2, south, rail_x + VCNT1_W / 2, rail.top)
cuts(core, "Via1", rail_x - VCNT1_W / 2, rail.bottom, rail_x + VCNT1_W / 2, rail.top)
label(core, "Metal2", "VCNT1", rail_x - VCNT1_W / 2, south, rail_x + VCNT1_W / 2, south + PORT)

# ==============================================================================
# Output, lower-left corner at the origin
# ==============================================================================
core.transform(pya.DTrans(-west, -south))
layout.write(output)
