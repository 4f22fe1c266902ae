# ------------------------------------------------------------------------------
# core_route.py    tank-node wiring capacitance of the extracted core
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kustun.netlist import capacitors, subcircuits, wiring  # noqa: E402

# The extracted core is flat, so every capacitor on a tank node is counted:
# the tank route and each block's own wiring. A capacitor between TP and TN
# counts on both.
CELL  = "kustun_core"
NODES = ("TP", "TN", "CT")

cell = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text()).get(CELL)
if cell is None:
    sys.exit(f"no complete subcircuit {CELL} in {os.environ['SIGNOFF_NETLIST']}")
ports, elements = cell
missing = set(NODES) - set(ports)
if missing:
    sys.exit(f"{CELL} has no port {' '.join(sorted(missing))}")

if not capacitors(elements):
    sys.exit(f"{CELL} carries no wiring capacitance: it is not an extracted netlist")
totals = wiring(elements, NODES)

tp, tn = totals["TP"] * 1e15, totals["TN"] * 1e15
if tp <= 0 or tn <= 0:
    sys.exit("a tank node carries no wiring capacitance")
print(f"route_tp_ff = {tp:.2f}")
print(f"route_tn_ff = {tn:.2f}")
print(f"route_ct_ff = {totals['CT'] * 1e15:.2f}")
print(f"route_imbalance_pct = {100 * abs(tp - tn) / ((tp + tn) / 2):.3f}")
