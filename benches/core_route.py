# ------------------------------------------------------------------------------
# core_route.py    tank-node wiring capacitance of the extracted core
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# The extracted core is flat, so every capacitor on a tank node is counted:
# the tank route and each block's own wiring. A capacitor between TP and TN
# counts on both.
CELL   = "kustun_core"
NODES  = ("TP", "TN", "CT")
VALUE  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$", re.I)
SCALE  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def body(lines, cell):
    """Port names and element lines of one subcircuit."""
    inside, ports, elements = False, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell:
            inside, ports = True, [word.upper() for word in words[2:]]
        elif head == ".ends" and inside:
            return ports, elements
        elif inside:
            elements.append(words)
    sys.exit(f"no complete subcircuit {cell} in {os.environ['SIGNOFF_NETLIST']}")


def farads(word):
    match = VALUE.match(word.split("=")[-1])
    if not match:
        sys.exit(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


ports, elements = body(joined(Path(os.environ["SIGNOFF_NETLIST"]).read_text()), CELL)
missing = set(NODES) - set(ports)
if missing:
    sys.exit(f"{CELL} has no port {' '.join(sorted(missing))}")

capacitors = [words for words in elements if words[0][0] in "cC"]
if not capacitors:
    sys.exit(f"{CELL} carries no wiring capacitance: it is not an extracted netlist")

totals = dict.fromkeys(NODES, 0.0)
for words in capacitors:
    if len(words) < 4:
        sys.exit(f"capacitor line {' '.join(words)!r} is incomplete")
    for node in {words[1].upper(), words[2].upper()} & set(NODES):
        totals[node] += farads(words[3])

tp, tn = totals["TP"] * 1e15, totals["TN"] * 1e15
if tp <= 0 or tn <= 0:
    sys.exit("a tank node carries no wiring capacitance")
print(f"route_tp_ff = {tp:.2f}")
print(f"route_tn_ff = {tn:.2f}")
print(f"route_ct_ff = {totals['CT'] * 1e15:.2f}")
print(f"route_imbalance_pct = {100 * abs(tp - tn) / ((tp + tn) / 2):.3f}")
