# ------------------------------------------------------------------------------
# parasitics.py    extracted wiring capacitance on the tank nodes
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# The extracted netlist of each drawn block holds its devices and, as plain
# capacitors, the wiring capacitance that the extraction found between its
# nets and to the substrate. Device capacitances stay in the device models,
# and the wires between the blocks are the top cell's estimated loads.
DRAWN = ("kustun_pair", "kustun_varactor", "kustun_follower")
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


netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
cells = subcircuits(netlist)
totals = dict.fromkeys(NODES, 0.0)
for cell in DRAWN:
    if cell not in cells:
        sys.exit(f"{cell} is not in {os.environ['SIGNOFF_NETLIST']}")
    ports, body = cells[cell]
    capacitors = [words for words in body if words[0][0] in "cC"]
    if not capacitors:
        sys.exit(f"{cell} carries no wiring capacitance: it is not an extracted netlist")
    for name, first, second, value, *_ in capacitors:
        for node in {first.upper(), second.upper()} & set(NODES) & set(ports):
            totals[node] += farads(value)

for node, total in totals.items():
    print(f"wire_{node.lower()}_ff = {total * 1e15:.2f}")
print(f"tank_wire_ff = {max(totals['TP'], totals['TN']) * 1e15:.2f}")
print(f"tank_wire_imbalance_ff = {abs(totals['TP'] - totals['TN']) * 1e15:.2f}")
