# ----------------------------------------------------------------------------
# test_spice.py
# Deck writing, log checks and ngspice runs
# ----------------------------------------------------------------------------

import os
import shutil
import stat

import pytest

from kustun import SimulationError
from kustun.measure import analyse_cycles, harmonics
from kustun.spice import (OSDI_MODELS, log_faults, parse_figures, run, simulate,
                          write_deck)

LOG = """
Circuit: kustun function

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 5210
freq_ghz = 2.44123e+00
swing_v              =  1.012000e+00
tdelay               =  1.010000e-09 targ=  1.010000e-09 trig=  0.000000e+00
v(tp) = 8.500000e-01
power_mw = 3.7e1
Note: Simulation executed from .control section
"""


def write_includes(folder):
    header = folder / "header.spice"
    netlist = folder / "circuit.spice"
    header.write_text("* corner header\n")
    netlist.write_text("* circuit\nr1 a 0 1k\n")
    return header, netlist


def stub(folder, script):
    # Stand-in for ngspice, called as: stub -b deck.sp -o deck.log
    path = folder / "stub.sh"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ---- Deck -------------------------------------------------------------------

def test_deck_and_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist = write_includes(tmp_path)
    deck = write_deck(tmp_path / "run", "function", header, netlist,
                      "i1 0 a dc 1m\n.op\n", title="Kustun function testbench")

    lines = deck.read_text().splitlines()
    assert lines[0] == "Kustun function testbench"
    assert lines[1] == f".include '{header.resolve()}'"
    assert lines[2] == f".include '{netlist.resolve()}'"
    assert lines[-1] == ".end"

    init = (deck.parent / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert init[1:] == [f"osdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'"
                        for name in OSDI_MODELS]


def test_spiceinit_loads_own_models_last(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist = write_includes(tmp_path)
    model = tmp_path / "kustun_vco.osdi"
    model.write_bytes(b"")
    deck = write_deck(tmp_path / "run", "model", header, netlist, ".op", osdi=[model])
    init = (deck.parent / ".spiceinit").read_text().splitlines()
    assert init[-1] == f"osdi '{model.resolve()}'"
    assert len(init) == 2 + len(OSDI_MODELS)

    with pytest.raises(SimulationError, match="compiled model"):
        write_deck(tmp_path / "run", "model", header, netlist, ".op", osdi=[tmp_path / "absent.osdi"])


def test_deck_needs_its_includes(tmp_path):
    header, _ = write_includes(tmp_path)
    with pytest.raises(SimulationError, match="not found"):
        write_deck(tmp_path, "function", header, tmp_path / "absent.spice", ".op")


def test_deck_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    header, netlist = write_includes(tmp_path)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        write_deck(tmp_path, "function", header, netlist, ".op")


# ---- Log --------------------------------------------------------------------

def test_figures_from_log():
    figures = parse_figures(LOG)
    assert figures == {
        "freq_ghz": 2.44123,
        "swing_v": 1.012,
        "tdelay": 1.01e-9,
        "v(tp)": 0.85,
        "power_mw": 37.0,
    }


def test_faults_in_log():
    assert log_faults(LOG) == []
    text = LOG + "Error: unknown subckt: x1 a b nosuch\n" \
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" \
                 "stderr error: cannot open file\n"
    assert len(log_faults(text)) == 3


# ---- Runs against a stand-in ------------------------------------------------

@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist = write_includes(tmp_path)
    return write_deck(tmp_path / "run", "bench", header, netlist, ".op")


def test_run_reads_figures(deck):
    executable = stub(deck.parent, 'printf "freq_ghz = 2.44\\n" > "$4"; : > tran.txt')
    result = run(deck, timeout=10, outputs=["tran.txt"], executable=executable)
    assert result["freq_ghz"] == 2.44
    with pytest.raises(SimulationError, match="no figure"):
        result["swing_v"]


@pytest.mark.parametrize("script, message", [
    ('printf "freq_ghz = 2.44\\n" > "$4"; exit 1', "exit code 1"),
    ('printf "Error: no such vector v(tp)\\n" > "$4"', "no such vector"),
    ('printf "TRAN:  Timestep too small; time = 1e-9\\n" > "$4"', "Timestep too small"),
    ('printf "freq_ghz = 2.44\\n" > "$4"', "output missing"),
    ("exit 0", "no log"),
    ("sleep 30", "limit"),
])
def test_run_failures(deck, script, message):
    executable = stub(deck.parent, script)
    with pytest.raises(SimulationError, match=message):
        run(deck, timeout=2, outputs=["tran.txt"], executable=executable)


def test_stale_outputs_are_removed(deck):
    (deck.parent / "tran.txt").write_text("old\n")
    executable = stub(deck.parent, 'printf "x = 1\\n" > "$4"')
    with pytest.raises(SimulationError, match="output missing"):
        run(deck, timeout=10, outputs=["tran.txt"], executable=executable)


# ---- ngspice ----------------------------------------------------------------

def test_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for this test")
    header, netlist = write_includes(tmp_path)
    body = "i1 0 a dc 1m\n.control\nop\nprint v(a)\nwrdata op.txt v(a)\n.endc\n"
    result = simulate(tmp_path / "run", "resistor", header, netlist, body,
                      timeout=60, outputs=["op.txt"])
    assert result["v(a)"] == pytest.approx(1.0)

    with pytest.raises(SimulationError, match="unknown subckt"):
        simulate(tmp_path / "run", "broken", header, netlist, "x1 a b nosuch\n.op\n", timeout=60)


def test_ngspice_tone_record(tmp_path):
    # A 1.0 V differential peak tone written by ngspice itself, with its own
    # uneven time steps, read back through the wrdata reader
    from kustun.waveform import read_wrdata

    header, netlist = write_includes(tmp_path)
    body = "\n".join([
        "vp tp 0 sin(0.85 0.5 2.44g)",
        "vn tn 0 sin(0.85 -0.5 2.44g)",
        ".control",
        "set wr_vecnames",
        "tran 1p 20n 0 8p",
        "wrdata tran.txt v(tp) v(tn)",
        ".endc",
    ])
    result = simulate(tmp_path / "run", "tone", header, netlist, body,
                      timeout=60, outputs=["tran.txt"])
    record = read_wrdata(result.deck.parent / "tran.txt")
    analysis = analyse_cycles(record.time, record.difference("v(tp)", "v(tn)"), cycles=40)

    assert analysis.frequency == pytest.approx(2.44e9, rel=1e-4)
    assert analysis.amplitude == pytest.approx(1.0, rel=1e-3)
    assert harmonics(analysis)[3] < -60
