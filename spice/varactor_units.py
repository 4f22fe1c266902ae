# ------------------------------------------------------------------------------
# varactor_units.py    types out the unit lines of kustun_varactor.sp
# ------------------------------------------------------------------------------
"""Print the 4 x 4 common-centroid unit and dummy lines of the varactor bank.

The output is pasted between the section titles of kustun_varactor.sp, which
is otherwise hand-written. The layout script layout/kustun_varactor.py imports
the same constants, so one edit here changes both.
"""

PATTERN      = ("ABBA", "BAAB", "BAAB", "ABBA")
NODES        = {"A": "TP", "B": "TN"}
WIDTH_UM     = 200
LENGTH_UM    = 0.4
DIFFUSION_UM = 1.37
DUMMIES      = 4


def unit(name, node, gate):
    area = WIDTH_UM * DIFFUSION_UM
    # The kit's perimeter counts the gate edge too, as its own default does.
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    return (f"{name:<9} {node:<5} {gate:<5} {node:<5} {gate:<5} sg13_hv_pmos  w={WIDTH_UM}u  l={LENGTH_UM}u  ng=1"
            f"  as={area:g}p  ad={area:g}p  ps={perimeter:g}u  pd={perimeter:g}u")


def lines():
    units = [unit(f"xu_r{row}c{column}", NODES[letter], "VCNT1")
             for row, letters in enumerate(PATTERN)
             for column, letter in enumerate(letters)]
    dummies = [unit(f"xd_{index}", "VCNT1", "VCNT1") for index in range(DUMMIES)]
    return units, dummies


if __name__ == "__main__":
    units, dummies = lines()
    print("\n".join(units))
    print()
    print("\n".join(dummies))
