# ----------------------------------------------------------------------------
# test_netlist.py
# Subcircuit reading and wiring capacitance
# ----------------------------------------------------------------------------
import pytest

from kustun.errors import MeasurementError
from kustun.netlist import capacitors, farads, subcircuits, wiring

NETLIST = """* two cells
.subckt first TP TN VSS
X0 TP TN VSS VSS sg13_hv_nmos w=20u
+ l=0.45u
Cw0 TN TP 2e-14
Cw1 TP VSS 50f
Cw2 TN VSS 0.04p
.ends first
.subckt second A B
R1 A B 10
.ends second
"""


def test_subcircuits_join_continuations_and_keep_ports():
    cells = subcircuits(NETLIST)
    assert sorted(cells) == ["first", "second"]
    ports, body = cells["first"]
    assert ports == ["TP", "TN", "VSS"]
    assert body[0][-1] == "l=0.45u"


def test_wiring_counts_a_coupling_capacitor_on_both_nodes():
    _, body = subcircuits(NETLIST)["first"]
    found = wiring(body, ("TP", "TN", "CT"))
    assert found["TP"] == pytest.approx(70e-15)
    assert found["TN"] == pytest.approx(60e-15)
    assert found["CT"] == 0.0


def test_values_with_prefix_and_keyword():
    assert farads("50f") == pytest.approx(50e-15)
    assert farads("c=2p") == pytest.approx(2e-12)


@pytest.mark.parametrize("value", ["fifty", "50x", ""])
def test_garbled_value_fails(value):
    with pytest.raises(MeasurementError):
        farads(value)


def test_incomplete_capacitor_line_fails():
    with pytest.raises(MeasurementError):
        capacitors([["Cw0", "TP", "VSS"]])


def test_cell_without_capacitors_has_none():
    _, body = subcircuits(NETLIST)["second"]
    assert capacitors(body) == []
