import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "hand"))
import hand  # noqa: E402

NETLIST = """.subckt demo A Y VDD VSS
Rw0 Y Y__n1 10
Rw1 Y__n1 Y__t1 20
Rw2 Y__n1 Y__t2 20
Rw3 VSS VSS__t3 5
Rw4 A A__t0 3
X1 Y__t1 A__t0 VSS__t3 VSS sg13_lv_nmos w=1u l=0.13u
X2 VSS__t3 A__t0 Y__t2 VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_parallel_fingers_and_series_wire(netlist):
    assert hand.wire_resistance(netlist, "demo", "Y", {"Y__t1", "Y__t2"}) == pytest.approx(20.0)
    assert hand.wire_resistance(netlist, "demo", "Y", {"Y__t1"}) == pytest.approx(30.0)


def test_output_path_adds_both_nets(netlist):
    assert hand.output_paths(netlist, "demo", "sg13_lv_nmos", "VSS") == pytest.approx(25.0)


def test_unreached_terminal_and_missing_devices_fail(netlist):
    with pytest.raises(hand.HandError):
        hand.wire_resistance(netlist, "demo", "Y", {"Y__nowhere"})
    with pytest.raises(hand.HandError):
        hand.output_paths(netlist, "demo", "sg13_lv_pmos", "VDD")
    with pytest.raises(hand.HandError):
        hand.wire_resistance(netlist, "demo", "Y", set())


def test_garbled_resistor_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("Rw1 Y__n1 Y__t1 20", "Rw1 Y__n1 Y__t1 twenty"))
    with pytest.raises(hand.HandError):
        hand.wire_resistance(path, "demo", "Y", {"Y__t1"})
