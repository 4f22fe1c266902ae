# ------------------------------------------------------------------------------
# varactor_units.py    types out the unit lines of kustun_varactor.sp
# ------------------------------------------------------------------------------
"""Print the 4 x 4 common-centroid unit and dummy lines of the varactor bank.

The output is pasted between the section titles of kustun_varactor.sp, which
is otherwise hand-written.
"""

PATTERN = ("ABBA", "BAAB", "BAAB", "ABBA")
NODES = {"A": "TP", "B": "TN"}
WIDTH_UM = 400
LENGTH_UM = 0.4
DIFFUSION_UM = 0.725
DUMMIES = 4


def unit(name, node, gate):
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = WIDTH_UM + 2 * DIFFUSION_UM
    return (f"{name:<9} {node:<5} {gate:<5} {node:<5} {gate:<5} sg13_hv_pmos  w={WIDTH_UM}u  l={LENGTH_UM}u  ng=1"
            f"  as={area:g}p  ad={area:g}p  ps={perimeter:g}u  pd={perimeter:g}u")


for row, letters in enumerate(PATTERN):
    for column, letter in enumerate(letters):
        print(unit(f"xu_r{row}c{column}", NODES[letter], "VCNT1"))
print()
for index in range(DUMMIES):
    print(unit(f"xd_{index}", "VCNT1", "VCNT1"))
