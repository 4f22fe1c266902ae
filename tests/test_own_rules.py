# ----------------------------------------------------------------------------
# test_own_rules.py
# Known answers for the project's LU.b and wide-metal spacing measurement
# ----------------------------------------------------------------------------
# The klayout module lives in the EDA Python ($PYTHON_EXE), not in the test
# venv, so the layouts are written and measured by subprocesses of it.

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "layout" / "own_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# kit layer numbers (sg13g2.lyp)
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "TopMetal2": (134, 0)}

WRITER = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("probe")
for name, (number, datatype, boxes) in spec.items():
    index = layout.layer(number, datatype)
    for x0, y0, x1, y1 in boxes:
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""

# a far-off Metal1 square and Activ square, so every probe holds both layers
FILLER = {"Metal1": [(200, 200, 201, 201)], "Activ": [(200, 210, 201, 211)],
          "pSD": [(200, 210, 201, 211)]}


@pytest.fixture(scope="module")
def python():
    assert Path(PYTHON).is_file(), f"no EDA Python at {PYTHON}"
    found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True)
    assert found.returncode == 0, "the EDA Python has no klayout module"
    return PYTHON


def write(python, path, shapes, filler=True):
    merged = {name: list(boxes) for name, boxes in (FILLER.items() if filler else [])}
    for name, boxes in shapes.items():
        merged.setdefault(name, []).extend(boxes)
    spec = {name: (*LAYERS[name], boxes) for name, boxes in merged.items()}
    subprocess.run([python, "-c", WRITER, str(path), json.dumps(spec)], check=True)
    return path


def check(python, *paths):
    result = subprocess.run([python, str(CHECKER), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, rule, condition=""):
    for line in output.splitlines():
        if line.split()[:1] == [rule] and condition in line:
            found = re.search(r"(largest distance|smallest space)\s+([0-9.]+) um", line)
            return float(found.group(2)) if found else None
    raise AssertionError(f"no {rule} line in:\n{output}")


# ==============================================================================
# LU.b
# ==============================================================================
# A tie 1 um wide and 20 um tall, and a 1 um N+ square beside its middle: the
# far edge of the square is gap + 1 um from the tie.
TIE = [(0, 0, 1, 20)]


def nplus(gap, side=1):
    x = 1 + gap if side > 0 else -gap - 1
    return (x, 9.5, x + 1, 10.5)


def test_tie_at_25_um_fails(python, tmp_path):
    gds = write(python, tmp_path / "far.gds", {"Activ": TIE + [nplus(25)], "pSD": TIE})
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "LU.b") == pytest.approx(26.0, abs=0.02)
    assert "VIOLATION" in output


def test_tie_at_15_um_passes(python, tmp_path):
    gds = write(python, tmp_path / "near.gds", {"Activ": TIE + [nplus(15)], "pSD": TIE})
    code, output = check(python, gds)
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx(16.0, abs=0.02)


@pytest.mark.parametrize("order", [(15, 25), (25, 15)])
def test_largest_distance_in_both_orders(python, tmp_path, order):
    shapes = [nplus(order[0], side=1), nplus(order[1], side=-1)]
    gds = write(python, tmp_path / "both.gds", {"Activ": TIE + shapes, "pSD": TIE})
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "LU.b") == pytest.approx(26.0, abs=0.02)


def test_nplus_inside_nwell_is_not_measured(python, tmp_path):
    gds = write(python, tmp_path / "well.gds",
                {"Activ": TIE + [nplus(25)], "pSD": TIE, "NWell": [(20, 5, 35, 15)]})
    code, output = check(python, gds)
    assert code == 0, output


def test_no_tie_at_all_fails(python, tmp_path):
    gds = write(python, tmp_path / "untied.gds",
                {"Activ": [nplus(5)], "Metal1": [(0, 0, 1, 1)]}, filler=False)
    code, output = check(python, gds)
    assert code == 1, output


# ==============================================================================
# Wide-metal spacing
# ==============================================================================
def lines(width, gap, run, layer="Metal1", y=0.0):
    return {layer: [(0, y, run, y + width), (0, y + width + gap, run, y + 2 * width + gap)]}


def test_wide_metal1_at_020_fails(python, tmp_path):
    gds = write(python, tmp_path / "m1_020.gds", lines(1.0, 0.20, 2.0))
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "Metal1", "width > 0.3 um") == pytest.approx(0.20, abs=0.001)


def test_wide_metal1_at_025_passes(python, tmp_path):
    gds = write(python, tmp_path / "m1_025.gds", lines(1.0, 0.25, 2.0))
    code, output = check(python, gds)
    assert code == 0, output
    assert figure(output, "Metal1", "width > 0.3 um") == pytest.approx(0.25, abs=0.001)


def test_narrow_lines_and_short_runs_are_exempt(python, tmp_path):
    shapes = lines(0.3, 0.20, 5.0)["Metal1"] + lines(1.0, 0.20, 0.8, y=20)["Metal1"]
    gds = write(python, tmp_path / "exempt.gds", {"Metal1": shapes})
    code, output = check(python, gds)
    assert code == 0, output
    assert figure(output, "Metal1", "width > 0.3 um") is None


@pytest.mark.parametrize("order", [(0.21, 0.30), (0.30, 0.21)])
def test_smallest_space_in_both_orders(python, tmp_path, order):
    shapes = lines(1.0, order[0], 2.0)["Metal1"] + lines(1.0, order[1], 2.0, y=20)["Metal1"]
    gds = write(python, tmp_path / "orders.gds", {"Metal1": shapes})
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "Metal1", "width > 0.3 um") == pytest.approx(0.21, abs=0.001)


def test_metal1_ten_micron_rule(python, tmp_path):
    gds = write(python, tmp_path / "m1_wide.gds", lines(12.0, 0.5, 12.0))
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "Metal1", "width > 10 um") == pytest.approx(0.5, abs=0.001)


def test_metal2_rule_is_024(python, tmp_path):
    gds = write(python, tmp_path / "m2.gds", lines(1.0, 0.23, 2.0, layer="Metal2"))
    code, output = check(python, gds)
    assert code == 1, output
    assert figure(output, "Metal2", "width > 0.39 um") == pytest.approx(0.23, abs=0.001)


def test_topmetal2_rule(python, tmp_path):
    near = write(python, tmp_path / "tm2_near.gds", lines(6.0, 4.0, 60.0, layer="TopMetal2"))
    far = write(python, tmp_path / "tm2_far.gds", lines(6.0, 5.0, 60.0, layer="TopMetal2"))
    code, output = check(python, near)
    assert code == 1, output
    assert figure(output, "TopMetal2") == pytest.approx(4.0, abs=0.001)
    code, output = check(python, far)
    assert code == 0, output


# ==============================================================================
# Unreadable input
# ==============================================================================
def assert_refused(code, output):
    assert code == 2, output
    assert "within rule" not in output
    assert "ERROR" in output


def test_missing_file_fails(python, tmp_path):
    assert_refused(*check(python, tmp_path / "absent.gds"))


def test_garbled_file_fails(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 8)
    assert_refused(*check(python, garbled))


def test_layout_without_cells_fails(python, tmp_path):
    empty = tmp_path / "empty.gds"
    subprocess.run([python, "-c", f"import klayout.db as db; db.Layout().write({str(empty)!r})"], check=True)
    assert_refused(*check(python, empty))


def test_missing_metal1_fails(python, tmp_path):
    gds = write(python, tmp_path / "no_m1.gds", {"Activ": TIE, "pSD": TIE}, filler=False)
    assert_refused(*check(python, gds))


def test_one_bad_file_stops_all(python, tmp_path):
    good = write(python, tmp_path / "good.gds", lines(1.0, 0.25, 2.0))
    code, output = check(python, good, tmp_path / "absent.gds")
    assert_refused(code, output)
