# ----------------------------------------------------------------------------
# netlist.py
# Subcircuits and wiring capacitance of a SPICE netlist
# ----------------------------------------------------------------------------
"""Read subcircuits out of a SPICE netlist, and sum the capacitors on nodes.

Continuation lines (starting with '+') are joined to the line before. A
capacitor is any element whose name starts with C; in an extracted netlist
these are the wiring capacitances, device capacitances staying in the device
models. A capacitor between two of the nodes counts on both.
"""

import re

from .errors import MeasurementError

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{lower-case name: (upper-case ports, element lines as word lists)} of every complete subcircuit."""
    found, name, ports, body = {}, None, None, []
    for line in logical_lines(text):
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
    """A capacitor value such as 2.6e-14, 50f or c=50f, in farads."""
    match = VALUE.match(word.split("=")[-1])
    if not match:
        raise MeasurementError(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(body):
    """The capacitor lines of a subcircuit's body."""
    found = [words for words in body if words[0][0] in "cC"]
    for words in found:
        if len(words) < 4:
            raise MeasurementError(f"capacitor line {' '.join(words)!r} is incomplete")
    return found


def wiring(body, nodes):
    """Capacitance on each of the nodes (upper-case names), in farads."""
    found = dict.fromkeys(nodes, 0.0)
    for words in capacitors(body):
        for node in {words[1].upper(), words[2].upper()} & set(nodes):
            found[node] += farads(words[3])
    return found
