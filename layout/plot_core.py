# ------------------------------------------------------------------------------
# plot_core.py    datasheet figure of the drawn VCO core
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pya

ROOT   = Path(__file__).resolve().parent.parent
SOURCE = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "kustun_core.gds"
TARGET = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "figures" / "core_layout.png"

WIDTH        = 820     # pixels
MARGIN       = 4.0     # um around the figure
SIDE_MARGIN  = 34.0    # um left and right, for port names
TEXT_SIZE    = 8.0     # um
LABEL_GAP    = 3.0     # um from the core's edge to a port name
LEGEND_DROP  = 48.0    # um from the core's lower edge to the legend
LEGEND_STEP  = 78.0    # um from one legend entry to the next
FIGURE_LAYER = 300     # first scratch layer of the figure

# ---- layers: GDS number, fill, frame, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ("NWell",     (31, 0),   "#f3e3c3", "#c8a060", 0),
    ("Activ",     (1, 0),    "#3c9a4c", "#3c9a4c", 0),
    ("GatPoly",   (5, 0),    "#d23c3c", "#d23c3c", 0),
    ("Metal2",    (10, 0),   "#7fa8e0", "#4a78c0", 0),
    ("Metal3",    (30, 0),   "#5fc8c8", "#2a9090", 0),
    ("TopMetal1", (126, 0),  "#f0a040", "#c07010", 0),
    ("TopMetal2", (134, 0),  "#8a5cc0", "#5a2c90", 0),
]
TEXTS = [(134, 25), (126, 25), (30, 25), (10, 25)]

# ==============================================================================
# Core flattened and turned a quarter so that the coil edge faces right
# ==============================================================================
layout = pya.Layout()
layout.read(str(SOURCE))
core = layout.cell("kustun_core")
if core is None:
    sys.exit(f"{SOURCE} holds no kustun_core")
turn = pya.DTrans(pya.DTrans.R270)
outline = core.dbbox().transformed(turn)
figure = layout.create_cell("figure")

# Each shown layer is copied flat onto a layer of its own, which leaves out
# the PCells' texts; port names are redrawn upright beside the core's edge.
for index, (name, number, *_) in enumerate(LAYERS):
    shapes = pya.Region(core.begin_shapes_rec(layout.layer(*number)))
    shapes.transform(turn.to_itype(layout.dbu))
    figure.shapes(layout.layer(FIGURE_LAYER + index, 0)).insert(shapes.merged())

text_layer = layout.layer(FIGURE_LAYER + len(LAYERS), 0)
ports = []
for number in TEXTS:
    index = layout.find_layer(*number)
    if index is not None:
        ports += [(shape.text_string, turn * (pya.DPoint() + shape.dtext.trans.disp))
                  for shape in core.shapes(index).each() if shape.is_text()]


def side_of(point):
    gaps = {"left": point.x - outline.left, "right": outline.right - point.x,
            "bottom": point.y - outline.bottom, "top": outline.top - point.y}
    return min(gaps, key=gaps.get)


# Names on one side that would overlap are moved out a row at a time.
OUTWARD = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}
HALIGN = {"left": pya.HAlign.HAlignRight, "right": pya.HAlign.HAlignLeft}
VALIGN = {"bottom": pya.VAlign.VAlignTop, "top": pya.VAlign.VAlignBottom}
for side in OUTWARD:
    placed = []
    along = (lambda point: point.y) if side in ("left", "right") else (lambda point: point.x)
    for name, point in sorted((port for port in ports if side_of(port[1]) == side), key=lambda port: along(port[1])):
        extent = TEXT_SIZE * 1.2 if side in ("left", "right") else TEXT_SIZE * 0.75 * len(name)
        row = 0
        while any(abs(along(point) - position) < (extent + width) / 2 and row == used
                  for position, width, used in placed):
            row += 1
        placed.append((along(point), extent, row))
        gap = LABEL_GAP + row * TEXT_SIZE * 1.3
        dx, dy = OUTWARD[side]
        text = pya.DText(name, pya.DTrans(point + pya.DVector(dx * gap, dy * gap)), TEXT_SIZE, 0)
        text.halign = HALIGN.get(side, pya.HAlign.HAlignCenter)
        text.valign = VALIGN.get(side, pya.VAlign.VAlignCenter)
        figure.shapes(text_layer).insert(text)

# ---- legend under the core
legend_x, legend_y = outline.left - SIDE_MARGIN + MARGIN, outline.bottom - LEGEND_DROP
for index, (name, *_) in enumerate(LAYERS):
    x = legend_x + index * LEGEND_STEP
    figure.shapes(layout.layer(FIGURE_LAYER + index, 0)).insert(
        pya.DBox(x, legend_y, x + TEXT_SIZE, legend_y + TEXT_SIZE))
    text = pya.DText(name, pya.DTrans(x + TEXT_SIZE * 1.4, legend_y + TEXT_SIZE / 2), TEXT_SIZE, 0)
    text.valign = pya.VAlign.VAlignCenter
    figure.shapes(text_layer).insert(text)
window = pya.DBox(outline.left - SIDE_MARGIN, legend_y - MARGIN,
                 outline.right + SIDE_MARGIN, outline.top + TEXT_SIZE * 2 + MARGIN)

# ==============================================================================
# View
# ==============================================================================
view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = figure
view.max_hier()
for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                    ("text-visible", "true"), ("text-color", "#000000"),
                    ("text-font", "0"), ("apply-text-trans", "true"),
                    ("cell-box-visible", "false")):
    view.set_config(name, value)

for index, (name, _, fill, frame, dither) in enumerate(LAYERS):
    node = pya.LayerPropertiesNode()
    node.source = f"{FIGURE_LAYER + index}/0@1"
    node.name = name
    node.fill_color = int(fill[1:], 16)
    node.frame_color = int(frame[1:], 16)
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
labels = pya.LayerPropertiesNode()
labels.source = f"{FIGURE_LAYER + len(LAYERS)}/0@1"
labels.frame_color = 0x000000
view.insert_layer(view.end_layers(), labels)

height = round(WIDTH * window.height() / window.width())
view.save_image_with_options(str(TARGET), WIDTH, height, 1, 2, 0, window, False)
print(f"wrote {TARGET} ({WIDTH} x {height} px)")
