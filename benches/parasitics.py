# ------------------------------------------------------------------------------
# parasitics.py    extracted wiring capacitance on the tank nodes
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kustun.netlist import capacitors, subcircuits, wiring  # noqa: E402

# The extracted netlist of each drawn block holds its devices and, as plain
# capacitors, the wiring capacitance that the extraction found between its
# nets and to the substrate. Device capacitances stay in the device models.
# The varactor bank is simulated as its schematic, so its wiring, with the
# route between the blocks, is in the top cell's estimated loads, which were
# sized from the bank's and the core's own extractions.
EXTRACTED = ("kustun_pair", "kustun_follower")
TOP = Path(__file__).resolve().parent.parent / "spice" / "kustun_vco.sp"
NODES = ("TP", "TN", "CT")

cells = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
extracted = dict.fromkeys(NODES, 0.0)
for cell in EXTRACTED:
    if cell not in cells:
        sys.exit(f"{cell} is not in {os.environ['SIGNOFF_NETLIST']}")
    ports, body = cells[cell]
    if not capacitors(body):
        sys.exit(f"{cell} carries no wiring capacitance: it is not an extracted netlist")
    for node, value in wiring(body, set(NODES) & set(ports)).items():
        extracted[node] += value

top = subcircuits(TOP.read_text()).get("kustun_vco")
if top is None:
    sys.exit(f"{TOP} has no kustun_vco subcircuit")
# TP, TN and CT are the top cell's inner nets
estimated = wiring(top[1], NODES)
if not estimated["TP"] or not estimated["TN"]:
    sys.exit(f"{TOP} has no estimated load on TP or TN")

for node in NODES:
    print(f"wire_{node.lower()}_extracted_ff = {extracted[node] * 1e15:.2f}")
    print(f"wire_{node.lower()}_estimated_ff = {estimated[node] * 1e15:.2f}")
total = {node: extracted[node] + estimated[node] for node in NODES}
print(f"tank_wire_ff = {max(total['TP'], total['TN']) * 1e15:.2f}")
print(f"tank_wire_imbalance_ff = {abs(total['TP'] - total['TN']) * 1e15:.2f}")
