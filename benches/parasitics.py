# ------------------------------------------------------------------------------
# parasitics.py    extracted wiring capacitance on the tank nodes
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# The extracted netlist of each drawn block holds its devices and, as plain
# capacitors, the wiring capacitance that the extraction found between its
# nets and to the substrate. Device capacitances stay in the device models.
# The varactor bank is simulated as its schematic, so its wiring, with the
# route between the blocks, is in the top cell's estimated loads, which were
# sized from the bank's and the core's own extractions.
EXTRACTED = ("kustun_pair", "kustun_follower")
TOP = Path(__file__).resolve().parent.parent / "spice" / "kustun_vco.sp"
NODES = ("TP", "TN", "CT")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def subcircuits(text):
    """Body lines of every subcircuit, by lower-case name, with + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name, ports, body = {}, None, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports, body = words[1].lower(), [word.upper() for word in words[2:]], []
        elif head == ".ends" and name:
            found[name] = (ports, body)
            name = None
        elif name:
            body.append(words)
    return found


def farads(word):
    match = VALUE.match(word.split("=")[-1])
    if not match:
        raise SystemExit(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(body, nodes=NODES):
    """Capacitance on each of the nodes from the capacitor lines of one subcircuit."""
    found = dict.fromkeys(NODES, 0.0)
    for name, first, second, value, *_ in (words for words in body if words[0][0] in "cC"):
        for node in {first.upper(), second.upper()} & set(nodes):
            found[node] += farads(value)
    return found


cells = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
extracted = dict.fromkeys(NODES, 0.0)
for cell in EXTRACTED:
    if cell not in cells:
        sys.exit(f"{cell} is not in {os.environ['SIGNOFF_NETLIST']}")
    ports, body = cells[cell]
    if not any(words[0][0] in "cC" for words in body):
        sys.exit(f"{cell} carries no wiring capacitance: it is not an extracted netlist")
    for node, value in wiring(body, set(NODES) & set(ports)).items():
        extracted[node] += value

top = subcircuits(TOP.read_text()).get("kustun_vco")
if top is None:
    sys.exit(f"{TOP} has no kustun_vco subcircuit")
# TP, TN and CT are the top cell's inner nets
estimated = wiring(top[1])
if not estimated["TP"] or not estimated["TN"]:
    sys.exit(f"{TOP} has no estimated load on TP or TN")

for node in NODES:
    print(f"wire_{node.lower()}_extracted_ff = {extracted[node] * 1e15:.2f}")
    print(f"wire_{node.lower()}_estimated_ff = {estimated[node] * 1e15:.2f}")
total = {node: extracted[node] + estimated[node] for node in NODES}
print(f"tank_wire_ff = {max(total['TP'], total['TN']) * 1e15:.2f}")
print(f"tank_wire_imbalance_ff = {abs(total['TP'] - total['TN']) * 1e15:.2f}")
