# ------------------------------------------------------------------------------
# kustun_varactor.py    varactor bank layout, one line of strips
# ------------------------------------------------------------------------------
"""Draw kustun_varactor from the kit's pmosHV, ntap1 and ptap1 cells.

The four rows of the 4 x 4 pattern lie side by side as one line of vertical
strips, each unit one finger the full width long, so a gradient along the
strips is common to every unit and the pattern centres TP and TN across them.
Run by the Makefile as klayout -zz -rd output=GDS -r layout/kustun_varactor.py.
"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
from varactor_units import WIDTH_UM, LENGTH_UM, DIFFUSION_UM, PATTERN, DUMMIES, NODES  # noqa: E402

# ==============================================================================
# Sizes (um)
# ==============================================================================
PITCH          = 4.9     # strip to strip
TAP_WIDTH      = 1.0     # ntap1 between strips (NBL.a)
FEEDS          = 4       # feed levels along each strip
BAR_TM2        = 10.0    # TopMetal2 feed bar
BAR_GAP        = 10.0    # TP bar to TN bar at one level (TM2.bR 5 um)
SPINE_TM2      = 12.0    # TopMetal2 spine joining a node's bars
SPINE_GAP      = 6.0     # spine to the other node's bar ends
PAD_TM1        = 2.2     # TopMetal1 landing under a bar
STACK_MARGIN   = 0.6     # via stack inside the bar
RAIL_M1        = 1.4     # VCNT1 rails at the strip ends
RAIL_GAP       = 0.6     # rail to the units' source/drain Metal1
TAP_END        = 1.9     # ntap1 and gate poly reach into the rails
WELL_MARGIN    = 0.7     # NWell and ThickGateOx round the taps (NW.e1)
RING_GAP       = 1.5     # NWell to the substrate ring
RING_WIDTH     = 1.0     # ptap1 ring
RING_CORNER    = 0.5     # gap between the ring's bars

# ---- kit rules used for placing cuts
CONT           = 0.16
CONT_SPACE     = 0.18
VIA            = 0.19
VIA_SPACE      = 0.22
VIA_ARRAY      = 0.29    # V2.b1 to V4.b1, across arrays over 3 x 3
TOPVIA1        = 0.42
TOPVIA1_SPACE  = 0.42
TOPVIA1_ENC    = 0.1
TOPMETAL1_ENC  = 0.42    # TV1.d
TOPVIA2        = 0.9
TOPVIA2_SPACE  = 1.06
TOPVIA2_ENC    = 0.5
PSD_ENC        = 0.18    # pSD.c
M1_INSET       = 0.035   # landing Metal1 inside the diffusion edge
GATE_CONT_DIST = 0.11    # Cnt.f, as the PCell draws it

# ==============================================================================
# Layout and layers
# ==============================================================================
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("kustun_varactor")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(x0, y0, x1, y1))


def spread(low, high, size, space):
    """Start positions of the most cuts of one size that fit in low..high, centred."""
    count = int((high - low + space) // (size + space) + 1e-9)
    start = low + ((high - low) - (count * size + (count - 1) * space)) / 2
    start = round(start / 0.005) * 0.005
    return [start + index * (size + space) for index in range(count)]


def cuts(cell, name, x0, y0, x1, y1, size, space, space_x=None):
    """Array of square cuts filling x0..x1, y0..y1."""
    for x in spread(x0, x1, size, space if space_x is None else space_x):
        for y in spread(y0, y1, size, space):
            box(cell, name, x, y, x + size, y + size)


def label(name, pin, text, x0, y0, x1, y1):
    box(top, pin, x0, y0, x1, y1)
    top.shapes(layer[text]).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))


# ==============================================================================
# Units
# ==============================================================================
device = layout.create_cell("pmosHV", "SG13_dev",
                            {"w": f"{WIDTH_UM:g}u", "l": f"{LENGTH_UM:g}u", "ng": "1"})
gate = pya.Region(device.begin_shapes_rec(layer["GatPoly"])).bbox().to_dtype(layout.dbu)
gate_centre = gate.center().x

half_gate = LENGTH_UM / 2
half_diff = half_gate + DIFFUSION_UM
inner_m1 = half_gate + GATE_CONT_DIST
contact_m1 = inner_m1 + CONT
outer_m1 = half_diff - M1_INSET
rail_far = RAIL_GAP + RAIL_M1


def draw_unit(cell):
    """One finger centred on x = 0 over y = 0..WIDTH_UM, diffusions widened."""
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(-gate_centre, 0)))

    # widened source and drain, implant round them and the gate contacts
    box(cell, "Activ", -half_diff, 0, half_diff, WIDTH_UM)
    box(cell, "pSD", -half_diff - PSD_ENC, -TAP_END - 0.1, half_diff + PSD_ENC, WIDTH_UM + TAP_END + 0.1)

    # gate poly into both rails, two contacts each end
    box(cell, "GatPoly", -half_gate, -TAP_END + 0.05, half_gate, WIDTH_UM + TAP_END - 0.05)
    for y in (-rail_far + 0.25, -rail_far + 0.25 + CONT + CONT_SPACE):
        box(cell, "Cont", -CONT / 2, y, CONT / 2, y + CONT)
        box(cell, "Cont", -CONT / 2, WIDTH_UM - y - CONT, CONT / 2, WIDTH_UM - y)


unit_cell = layout.create_cell("kustun_varactor_unit")
draw_unit(unit_cell)

# ---- dummy: source and drain run into the VCNT1 rails
dummy_cell = layout.create_cell("kustun_varactor_dummy")
draw_unit(dummy_cell)
for side in (-1, 1):
    box(dummy_cell, "Metal1", side * inner_m1, -rail_far, side * contact_m1, WIDTH_UM + rail_far)

# ---- via stack from both source/drain columns up to TopMetal2, one bar high
# Between the feeds the units keep the PCell's narrow contact Metal1, which
# adds less fixed capacitance towards the taps and the gate than a strap
# widened over the diffusion. It widens only here, to land Via1.
stack = layout.create_cell("kustun_varactor_feed")
stack_low, stack_high = STACK_MARGIN, BAR_TM2 - STACK_MARGIN
for side in (-1, 1):
    column = sorted((side * inner_m1, side * outer_m1))
    box(stack, "Metal1", column[0], stack_low - 0.3, column[1], stack_high + 0.3)
    cuts(stack, "Via1", column[0] + 0.05, stack_low, column[1] - 0.05, stack_high, VIA, VIA_SPACE)
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    box(stack, metal, -outer_m1, stack_low - 0.1, outer_m1, stack_high + 0.1)
for cut in ("Via2", "Via3", "Via4"):
    cuts(stack, cut, -outer_m1 + 0.05, stack_low, outer_m1 - 0.05, stack_high, VIA, VIA_SPACE, VIA_ARRAY)
# TopVia1 must sit 0.42 um inside the TopMetal1 pad (TV1.d) as well as
# inside Metal5, which grows with the diffusion while the pad does not.
topvia1_reach = min(outer_m1 - TOPVIA1_ENC, PAD_TM1 / 2 - TOPMETAL1_ENC)
cuts(stack, "TopVia1", -topvia1_reach, stack_low, topvia1_reach, stack_high, TOPVIA1, TOPVIA1_SPACE)
box(stack, "TopMetal1", -PAD_TM1 / 2, 0, PAD_TM1 / 2, BAR_TM2)
cuts(stack, "TopVia2", -PAD_TM1 / 2 + TOPVIA2_ENC, TOPVIA2_ENC, PAD_TM1 / 2 - TOPVIA2_ENC,
     BAR_TM2 - TOPVIA2_ENC, TOPVIA2, TOPVIA2_SPACE)

# ==============================================================================
# Strips: dummies at both ends, the pattern's rows in between
# ==============================================================================
strips = ["dummy"] * (DUMMIES // 2)
for letters in PATTERN:
    strips += [NODES[letter] for letter in letters]
strips += ["dummy"] * (DUMMIES - DUMMIES // 2)

centres = [index * PITCH for index in range(len(strips))]
for kind, x in zip(strips, centres):
    cell = dummy_cell if kind == "dummy" else unit_cell
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))

# ---- n-well taps between the strips and at both ends
tap = layout.create_cell("ntap1", "SG13_dev",
                         {"w": f"{TAP_WIDTH:g}u", "l": f"{WIDTH_UM + 2 * TAP_END:g}u"})
tap_centres = [x - PITCH / 2 for x in centres] + [centres[-1] + PITCH / 2]
for x in tap_centres:
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x - TAP_WIDTH / 2, -TAP_END)))

# ---- VCNT1 rails
left = tap_centres[0] - TAP_WIDTH / 2
right = tap_centres[-1] + TAP_WIDTH / 2
box(top, "Metal1", left, -rail_far, right, -RAIL_GAP)
box(top, "Metal1", left, WIDTH_UM + RAIL_GAP, right, WIDTH_UM + rail_far)

# ---- one well and thick oxide over the whole bank
well = pya.DBox(left - WELL_MARGIN, -TAP_END - WELL_MARGIN, right + WELL_MARGIN, WIDTH_UM + TAP_END + WELL_MARGIN)
box(top, "NWell", well.left, well.bottom, well.right, well.top)
box(top, "ThickGateOx", well.left, well.bottom, well.right, well.top)

# ==============================================================================
# Substrate ring
# ==============================================================================
ring = well.enlarged(RING_GAP + RING_WIDTH, RING_GAP + RING_WIDTH)
inner = well.enlarged(RING_GAP, RING_GAP)
sides = [
    (ring.left, ring.bottom, inner.left, ring.top),
    (inner.right, ring.bottom, ring.right, ring.top),
    (inner.left + RING_CORNER, ring.bottom, inner.right - RING_CORNER, inner.bottom),
    (inner.left + RING_CORNER, inner.top, inner.right - RING_CORNER, ring.top),
]
for x0, y0, x1, y1 in sides:
    bar = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x1 - x0:g}u", "l": f"{y1 - y0:g}u"})
    top.insert(pya.DCellInstArray(bar.cell_index(), pya.DTrans(x0, y0)))
box(top, "Metal1", ring.left, ring.bottom, inner.left, ring.top)
box(top, "Metal1", inner.right, ring.bottom, ring.right, ring.top)
box(top, "Metal1", ring.left, ring.bottom, ring.right, inner.bottom)
box(top, "Metal1", ring.left, inner.top, ring.right, ring.top)

# ==============================================================================
# Tank feed
# ==============================================================================
# Each node has FEEDS TopMetal2 bars across the strips, joined by a spine on
# its own side: TP on the left, TN mirrored on the right. At each level the
# two bars swap above and below the level's centre line from one level to the
# next, so both nodes are fed at the same mean height.
tp_strips = [x for kind, x in zip(strips, centres) if kind == "TP"]
tn_strips = [x for kind, x in zip(strips, centres) if kind == "TN"]
spine_left = (ring.left - SPINE_TM2, ring.left)
spine_right = (ring.right, ring.right + SPINE_TM2)
bar_ends = {
    "TP": (spine_left[0], max(tp_strips) + PAD_TM1 / 2 + 1.0),
    "TN": (min(tn_strips) - PAD_TM1 / 2 - 1.0, spine_right[1]),
}
assert bar_ends["TP"][1] + SPINE_GAP <= spine_right[0] and bar_ends["TN"][0] - SPINE_GAP >= spine_left[1]

bars = {"TP": [], "TN": []}
for level in range(FEEDS):
    centre = (level + 0.5) * WIDTH_UM / FEEDS
    upper, lower = ("TP", "TN") if level % 2 == 0 else ("TN", "TP")
    bars[upper].append(centre + BAR_GAP / 2)
    bars[lower].append(centre - BAR_GAP / 2 - BAR_TM2)

for node, positions in bars.items():
    x0, x1 = bar_ends[node]
    for y in positions:
        box(top, "TopMetal2", x0, y, x1, y + BAR_TM2)
        for x in (tp_strips if node == "TP" else tn_strips):
            top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y)))
for node, (x0, x1) in zip(("TP", "TN"), (spine_left, spine_right)):
    box(top, "TopMetal2", x0, min(bars[node]), x1, max(bars[node]) + BAR_TM2)

# ==============================================================================
# Ports
# ==============================================================================
middle = WIDTH_UM / 2
label("TP", "TopMetal2.pin", "TopMetal2.text", spine_left[0], middle - SPINE_TM2 / 2, spine_left[1], middle + SPINE_TM2 / 2)
label("TN", "TopMetal2.pin", "TopMetal2.text", spine_right[0], middle - SPINE_TM2 / 2, spine_right[1], middle + SPINE_TM2 / 2)
label("VCNT1", "Metal1.pin", "Metal1.text", left, -rail_far, left + 4 * RAIL_M1, -RAIL_GAP)

layout.write(output)
