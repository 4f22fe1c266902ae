#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# varactor_areas.py    drawn junction area of every varactor diffusion
# ------------------------------------------------------------------------------
"""Measure the p+ diffusions of the drawn varactor bank against its netlist.

Magic's extraction gives a net's source-side diffusion area to one unit and
zero to the others, so the extracted bank cannot show whether the drawing
holds the junction area that the schematic simulates. This script measures
it from the GDS: every p+ diffusion in the n-well, less the gates, must have
the area and perimeter that spice/varactor_units.py gives each source and
drain (within 1%), and there must be two for every unit and dummy.

Usage: varactor_areas.py GDS. Exit 0 when every diffusion matches, 1 when
one does not, 2 on a layout that cannot be read. Needs the klayout module.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import varactor_units  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0)}
TOLERANCE = 0.01


def fail(code, text):
    print(f"varactor_areas: {text}")
    sys.exit(code)


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_file():
        fail(2, f"give one GDS file that exists (got {sys.argv[1:]})")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except RuntimeError as error:
        fail(2, f"cannot read {sys.argv[1]}: {error}")
    top = layout.cell("kustun_varactor")
    if top is None:
        fail(2, f"{sys.argv[1]} has no cell kustun_varactor")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            fail(2, f"{sys.argv[1]} has no {name} layer ({number}/{datatype})")
        regions[name] = db.Region(top.begin_shapes_rec(index))

    # ---- p+ junctions in the well, split by the gates
    junctions = (regions["Activ"] & regions["pSD"] & regions["NWell"]) - regions["GatPoly"]
    pieces = list(junctions.merged().each())
    dbu = layout.dbu
    area = varactor_units.WIDTH_UM * varactor_units.DIFFUSION_UM
    perimeter = 2 * (varactor_units.WIDTH_UM + varactor_units.DIFFUSION_UM)
    expected = 2 * (sum(len(row) for row in varactor_units.PATTERN) + varactor_units.DUMMIES)

    wrong = []
    for polygon in pieces:
        drawn_area = polygon.area() * dbu * dbu
        drawn_perimeter = polygon.perimeter() * dbu
        if abs(drawn_area / area - 1) > TOLERANCE or abs(drawn_perimeter / perimeter - 1) > TOLERANCE:
            wrong.append((polygon.bbox().to_dtype(dbu), drawn_area, drawn_perimeter))
    areas = [polygon.area() * dbu * dbu for polygon in pieces]
    print(f"varactor_areas: {len(pieces)} p+ diffusions in the well (netlist {expected}), "
          f"{min(areas, default=0):.2f} to {max(areas, default=0):.2f} um2 against {area:.2f} um2, "
          f"perimeter {perimeter:.2f} um")
    for box, drawn_area, drawn_perimeter in wrong[:10]:
        print(f"  at {box}: {drawn_area:.2f} um2, {drawn_perimeter:.2f} um")
    if len(pieces) != expected or wrong:
        fail(1, f"{len(wrong)} diffusions differ from the netlist's as, ad, ps and pd")
    print("varactor_areas: every diffusion matches the netlist")


if __name__ == "__main__":
    main()
