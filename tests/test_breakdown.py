import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "register_core"))
import breakdown  # noqa: E402
from breakdown import BreakdownError, HOLD, VDD  # noqa: E402

# inverter on A driving n1, inverter on n1 driving Y, every net split by Magic
NETLIST = """* demo, extracted by Magic
.subckt demo A Y VDD VSS
X0 n1__t0 A__t0 VSS__t0 VSS__b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X1 n1__t1 A__t0 VDD__t1 VDD__b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=0.13u pre_layout=0
X2 Y__t0 n1__t2 VSS__t0 VSS__b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X3 Y__t1 n1__t3 VDD__t1 VDD__b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
Rw0 A A__t0 3
Rw1 n1__t0 n1__n0 {r_nmos}
Rw2 n1__t1 n1__n0 {r_pmos}
Rw3 n1__n0 n1__t2 {r_gate_n}
Rw4 n1__n0 n1__t3 {r_gate_p}
Rw5 Y Y__t0 5
Rw6 Y Y__t1 6
Rw7 VSS VSS__t0 7
Rw8 VSS VSS__b 8
Rw9 VDD VDD__t1 9
Rw10 VDD VDD__b 10
Cw0 n1__n0 VSS 2e-15
Cw1 n1__t2 Y__t0 1e-15
Cw2 A__t0 n1__n0 4e-16
Cw3 Y VSS 3e-15
Cw4 VDD VSS 5e-15
Cw5 n1__t3 VDD__t1 6e-16
.ends demo
"""
VALUES = {"r_nmos": 20, "r_pmos": 21, "r_gate_n": 30, "r_gate_p": 40}

SCHEMATIC = """.subckt demo A Y VDD VSS
XIN_N n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIN_P n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XOUT_N Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XOUT_P Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
"""

# D inverted into dn, a transmission gate from dn to the storage node m1, and a keeper PMOS stack
# from m1 through kmp to VDD
LATCH = """.subckt latch D CK CKB Q VDD VSS
XDI_N dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDI_P dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XTM_N m1 CK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTM_P dn CKB m1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PA kmp Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PC m1 CK kmp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XQ_N Q m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XQ_P Q m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
"""


def write(folder, text, name="demo.spice"):
    path = folder / name
    path.write_text(text)
    return path


def netlist(folder, **values):
    return breakdown.read_netlist(write(folder, NETLIST.format(**{**VALUES, **values})), "demo")


def capacitors(found):
    return {name: (first, second, farads) for name, first, second, farads in found.capacitors}


def resistors(found):
    return {name: (first, second, ohms) for name, first, second, ohms in found.resistors}


# NET REMOVAL

def test_removing_a_net_merges_its_pieces_and_drops_its_wiring(tmp_path):
    whole = netlist(tmp_path)
    others = [net for net in breakdown.wired_nets(whole) if net != "n1"]
    found = breakdown.variant(whole, others)

    assert not [node for node in found.nodes() if node.startswith("n1__")]
    assert [device["nodes"][0] for device in found.devices[:2]] == ["n1", "n1"]
    assert [device["nodes"][1] for device in found.devices[2:]] == ["n1", "n1"]
    assert not [name for name, first, _, _ in found.resistors if first.startswith("n1")]

    # the other nets keep their pieces and resistors
    assert resistors(found) == {name: value for name, value in resistors(whole).items()
                                if name not in ("Rw1", "Rw2", "Rw3", "Rw4")}
    assert found.devices[0]["nodes"][1:] == ["A__t0", "VSS__t0", "VSS__b"]

    # n1 to a supply goes, n1 to a signal net keeps the other net's half
    loads = capacitors(found)
    assert "Cw0" not in loads and "Cw5" not in loads
    assert loads["Cw1"] == ("n1", "Y__t0", pytest.approx(0.5e-15))
    assert loads["Cw2"] == ("A__t0", "n1", pytest.approx(2e-16))
    assert loads["Cw3"] == ("Y", "VSS", pytest.approx(3e-15))
    assert loads["Cw4"] == ("VDD", "VSS", pytest.approx(5e-15))


def test_one_net_alone_keeps_its_own_wiring(tmp_path):
    found = breakdown.variant(netlist(tmp_path), ["n1"])
    assert sorted(resistors(found)) == ["Rw1", "Rw2", "Rw3", "Rw4"]
    assert found.devices[0]["nodes"] == ["n1__t0", "A", "VSS", "VSS"]
    assert found.devices[3]["nodes"] == ["Y", "n1__t3", "VDD", "VDD"]
    assert capacitors(found) == {
        "Cw0": ("n1__n0", "VSS", pytest.approx(2e-15)),
        "Cw1": ("n1__t2", "Y", pytest.approx(0.5e-15)),
        "Cw2": ("A", "n1__n0", pytest.approx(2e-16)),
        "Cw5": ("n1__t3", "VDD", pytest.approx(6e-16)),
    }


def test_every_net_kept_gives_the_whole_netlist(tmp_path):
    whole = netlist(tmp_path)
    found = breakdown.variant(whole, breakdown.wired_nets(whole))
    assert [device["nodes"] for device in found.devices] == [device["nodes"] for device in whole.devices]
    assert resistors(found) == resistors(whole)
    assert capacitors(found) == {name: (first, second, pytest.approx(farads))
                                 for name, (first, second, farads) in capacitors(whole).items()}


def test_the_diffusion_variant_has_no_wiring(tmp_path):
    found = breakdown.variant(netlist(tmp_path))
    assert not found.resistors and not found.capacitors
    assert found.devices[1]["nodes"] == ["n1", "A", "VDD", "VDD"]
    assert "ad=0.1p" in found.devices[1]["params"]


def test_resistors_only_and_capacitors_only(tmp_path):
    whole = netlist(tmp_path)
    nets = breakdown.wired_nets(whole)
    wires = breakdown.variant(whole, nets, capacitors=False)
    assert resistors(wires) == resistors(whole) and not wires.capacitors
    loads = breakdown.variant(whole, nets, resistors=False)
    assert not loads.resistors
    assert capacitors(loads)["Cw1"] == ("n1", "Y", pytest.approx(1e-15))


def test_an_unknown_net_is_refused(tmp_path):
    with pytest.raises(BreakdownError, match="no net nokit"):
        breakdown.variant(netlist(tmp_path), ["nokit"])


def test_the_kits_layout_allowance_is_put_back(tmp_path):
    found = breakdown.pre_layout(breakdown.variant(netlist(tmp_path)))
    assert all("pre_layout=1" in device["params"] for device in found.devices)
    schematic = breakdown.read_netlist(write(tmp_path, SCHEMATIC), "demo")
    with pytest.raises(BreakdownError, match="no pre_layout"):
        breakdown.pre_layout(schematic)


# COUPLING RULE

def test_a_coupling_capacitor_is_shared_half_and_half():
    for first, second in (("n1", "Y"), ("Y", "n1")):
        assert breakdown.capacitor_share(first, second, "n1") == 0.5
        assert breakdown.capacitor_share(first, second, "y") == 0.5
        assert breakdown.capacitor_share(first, second, "A") == 0.0


def test_a_capacitor_to_a_supply_goes_to_the_signal_net():
    for first, second in (("n1", "VSS"), ("VSS", "n1"), ("n1", "vdd")):
        assert breakdown.capacitor_share(first, second, "n1") == 1.0
        assert breakdown.capacitor_share(first, second, "VSS") == 0.0
        assert breakdown.capacitor_share(first, second, "VDD") == 0.0
    assert breakdown.capacitor_share("VDD", "VSS", "VDD") == 0.5
    assert breakdown.capacitor_share("n1", "n1", "n1") == 1.0


def test_every_capacitor_is_shared_out_once(tmp_path):
    whole = netlist(tmp_path)
    nets = breakdown.wired_nets(whole)
    for _, first, second, _ in whole.capacitors:
        shares = [breakdown.capacitor_share(breakdown.base_name(first), breakdown.base_name(second), net)
                  for net in nets]
        assert sum(shares) == pytest.approx(1.0)


# GARBLED AND MISSING NETLISTS

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BreakdownError, match="cannot read"):
        breakdown.read_netlist(tmp_path / "nothing.spice", "demo")


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 A A__t0 3", "Rw0 A A__t0 three", "cannot read the value of Rw0"),
    ("Rw0 A A__t0 3", "Rw0 A Y__t0 3", "joins the nets A and Y"),
    ("Cw3 Y VSS 3e-15", "Cw3 Y VSS -3e-15", "Cw3 has the value"),
    ("Cw3 Y VSS 3e-15", "Cw3 Y VSS nan", "Cw3"),
    ("Cw3 Y VSS 3e-15", "Cw3 Y VSS", "cannot read the line"),
    ("Cw3 Y VSS 3e-15", "L1 Y VSS 1n", "cannot read the line L1"),
    ("X2 Y__t0 n1__t2 VSS__t0 VSS__b sg13_lv_nmos", "X2 Y__t0 n1__t2 VSS__t0 sg13_lv_nmos", "device line X2"),
    (".subckt demo", ".subckt other", "no subcircuit demo"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, message):
    text = NETLIST.format(**VALUES)
    assert old in text
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_netlist(write(tmp_path, text.replace(old, new, 1)), "demo")


def test_a_netlist_without_devices_fails(tmp_path):
    with pytest.raises(BreakdownError, match="no devices"):
        breakdown.read_netlist(write(tmp_path, ".subckt demo A VSS\nCw0 A VSS 1e-15\n.ends\n"), "demo")


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    schematic = write(tmp_path, SCHEMATIC, "schematic.spice")
    code = breakdown.main([str(schematic), str(tmp_path / "nothing.spice"), "demo", "demo",
                           "--runs", str(tmp_path / "runs"), "--out", str(tmp_path)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not list(tmp_path.glob("breakdown_*.csv"))


def test_the_command_refuses_more_jobs_than_allowed(tmp_path):
    schematic = write(tmp_path, SCHEMATIC, "schematic.spice")
    code = breakdown.main([str(schematic), str(schematic), "demo", "demo", "--jobs", str(breakdown.MAX_JOBS + 1),
                           "--runs", str(tmp_path / "runs"), "--out", str(tmp_path)])
    assert code == 1


def test_spice_numbers():
    assert breakdown.spice_number("0.74u") == pytest.approx(0.74e-6)
    assert breakdown.spice_number("740.00n") == pytest.approx(0.74e-6)
    assert breakdown.spice_number("2meg") == pytest.approx(2e6)
    assert breakdown.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        breakdown.spice_number("u0.74")


# DELAYS

EDGES = {"tclk1": 5.06e-9, "tqr": 5.6e-9, "tclk2": 25.06e-9, "tqf": 25.7e-9,
         "qreset": 0.0, "qhigh": VDD, "qlow": 0.0}


def test_delays_from_the_edges():
    rise, fall, status = breakdown.delays(EDGES, "demo")
    assert (rise, fall, status) == (pytest.approx(540.0), pytest.approx(640.0), "ok")


@pytest.mark.parametrize("name, inside, outside, status", [
    ("qreset", HOLD * VDD - 1e-3, HOLD * VDD + 1e-3, "not cleared"),
    ("qhigh", (1 - HOLD) * VDD + 1e-3, (1 - HOLD) * VDD - 1e-3, "D = 1"),
    ("qlow", HOLD * VDD - 1e-3, HOLD * VDD + 1e-3, "D = 0"),
])
def test_a_q_level_just_past_its_limit_fails_the_variant(name, inside, outside, status):
    assert breakdown.delays({**EDGES, name: inside}, "demo")[2] == "ok"
    rise, fall, found = breakdown.delays({**EDGES, name: outside}, "demo")
    assert rise is None and fall is None and status in found


def test_a_missing_q_edge_fails_the_variant():
    for name in ("tqr", "tqf"):
        values = {key: value for key, value in EDGES.items() if key != name}
        assert breakdown.delays(values, "demo")[2] != "ok"


def test_a_q_edge_before_its_clock_fails_the_variant():
    assert breakdown.delays({**EDGES, "tqr": 5.0e-9}, "demo")[2] == "Q moved before its CLK edge"
    assert breakdown.delays({**EDGES, "tqf": 25.0e-9}, "demo")[2] == "Q moved before its CLK edge"


def test_a_run_without_its_clock_edges_is_void():
    values = {key: value for key, value in EDGES.items() if key != "tclk1"}
    with pytest.raises(BreakdownError, match="tclk1"):
        breakdown.delays(values, "demo")
    with pytest.raises(BreakdownError, match="out of their order"):
        breakdown.delays({**EDGES, "tclk2": 4e-9}, "demo")
    with pytest.raises(BreakdownError, match="not a number"):
        breakdown.delays({**EDGES, "qhigh": math.nan}, "demo")


def test_the_deck_refuses_other_ports():
    with pytest.raises(BreakdownError, match="ports"):
        breakdown.deck("demo", ["A", "Y", "VDD", "VSS"])


# TABLE

def results(overrides=None):
    found = {("schematic", None): (560.0, 580.0, "ok"), ("whole", None): (960.0, 680.0, "ok"),
             ("diffusion_prelayout", None): (590.0, 610.0, "ok"), ("diffusion", None): (480.0, 480.0, "ok"),
             ("resistors_only", None): (490.0, 480.0, "ok"), ("capacitors_only", None): (950.0, 660.0, "ok"),
             ("net", "a"): (500.0, 500.0, "ok"), ("net", "b"): (540.0, 520.0, "ok"),
             ("without", "a"): (940.0, 660.0, "ok"), ("without", "b"): (900.0, 640.0, "ok")}
    found.update(overrides or {})
    return found


def test_rows_are_costed_against_their_bases():
    rows = {(row["variant"], row["net"]): row for row in breakdown.rows_of(results(), ["a", "b"])}
    assert rows[("whole", "")]["added_ps"] == pytest.approx(250.0)
    assert rows[("diffusion", "")]["added_ps"] == pytest.approx(-90.0)
    assert rows[("net", "b")]["added_ps"] == pytest.approx(50.0)
    assert rows[("without", "b")]["added_ps"] == pytest.approx(50.0)
    assert rows[("sum_of_nets", "")]["added_ps"] == pytest.approx(70.0)
    assert rows[("sum_without", "")]["added_ps"] == pytest.approx(70.0)


def test_net_rows_are_ordered_by_cost_in_either_order():
    for nets in (["a", "b"], ["b", "a"]):
        rows = [row["net"] for row in breakdown.rows_of(results(), nets) if row["variant"] == "net"]
        assert rows == ["b", "a"]


def test_a_failed_net_row_is_named_and_left_out_of_the_sum():
    rows = breakdown.rows_of(results({("net", "b"): (None, None, "Q did not take D = 1 at the first edge")}),
                             ["a", "b"])
    failed = next(row for row in rows if row["variant"] == "net" and row["net"] == "b")
    total = next(row for row in rows if row["variant"] == "sum_of_nets")
    assert failed["added_ps"] == "" and "D = 1" in failed["status"]
    assert total["added_ps"] == pytest.approx(20.0) and "without b" in total["status"]
    assert [row["net"] for row in rows if row["variant"] == "net"] == ["a", "b"]


def test_a_failed_base_variant_is_refused():
    with pytest.raises(BreakdownError, match="diffusion variant fails"):
        breakdown.rows_of(results({("diffusion", None): (None, None, "Q not cleared by the reset")}), ["a"])


def test_fractions_of_the_whole_and_of_the_wiring():
    found = breakdown.fractions(breakdown.rows_of(results(), ["a", "b"]))
    assert found["sum_of_nets"] == {"whole": pytest.approx(70 / 250), "wiring": pytest.approx(70 / 340)}


def test_no_fraction_of_a_whole_that_costs_nothing():
    rows = breakdown.rows_of(results({("whole", None): (560.0, 580.0, "ok")}), ["a", "b"])
    with pytest.raises(BreakdownError, match="no fraction"):
        breakdown.fractions(rows)


# DRIVERS AND PATHS

def test_a_gate_output_is_driven_by_its_devices_and_an_input_by_its_pin(tmp_path):
    found = netlist(tmp_path)
    assert sorted(device["name"] for device, _ in breakdown.drivers(found, "n1")) == ["X0", "X1"]
    assert breakdown.drivers(found, "A") == [(None, "A")]


def test_a_storage_node_is_driven_through_its_transmission_gate_not_its_keeper(tmp_path):
    latch = breakdown.read_netlist(write(tmp_path, LATCH), "latch")
    assert sorted(device["name"] for device, _ in breakdown.drivers(latch, "m1")) == ["XTM_N", "XTM_P"]


NAND2 = """.subckt nand A B VDD VSS
XPA y1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XPB y1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNA y1 A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XNB mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def test_a_nand_output_is_driven_by_its_parallel_devices_and_its_stack(tmp_path):
    nand = breakdown.read_netlist(write(tmp_path, NAND2), "nand")
    assert sorted(device["name"] for device, _ in breakdown.drivers(nand, "y1")) == ["XNA", "XPA", "XPB"]


def test_a_stack_back_to_the_same_supply_drives_nothing(tmp_path):
    nand = breakdown.read_netlist(write(tmp_path, NAND2.replace("XNB mid B VSS VSS", "XNB mid B VDD VSS")), "nand")
    with pytest.raises(BreakdownError, match="nothing drives y1"):
        breakdown.drivers(nand, "y1")


def test_a_net_that_nothing_drives_is_refused(tmp_path):
    latch = breakdown.read_netlist(write(tmp_path, LATCH.replace("XTM_N m1", "XTM_N kmb").replace(
        "XTM_P dn CKB m1", "XTM_P dn CKB kmb")), "latch")
    with pytest.raises(BreakdownError, match="nothing drives m1"):
        breakdown.drivers(latch, "m1")


@pytest.mark.parametrize("values, expected", [
    ({}, (61.0, "XIN_P", "XOUT_P")),
    ({"r_nmos": 21, "r_pmos": 20, "r_gate_n": 40, "r_gate_p": 30}, (61.0, "XIN_N", "XOUT_N")),
])
def test_the_worst_path_is_the_largest_in_either_order(tmp_path, values, expected):
    path = write(tmp_path, NETLIST.format(**{**VALUES, **values}))
    schematic = breakdown.read_netlist(write(tmp_path, SCHEMATIC, "schematic.spice"), "demo")
    ohms, driver, gate = breakdown.worst_path(breakdown.read_netlist(path, "demo"), path, "n1", schematic)
    assert (ohms, driver, gate) == (pytest.approx(expected[0]), expected[1], expected[2])


def test_a_gate_off_the_wiring_is_refused(tmp_path):
    text = NETLIST.format(**VALUES).replace("Rw4 n1__n0 n1__t3", "Rw4 n1__n1 n1__t3")
    path = write(tmp_path, text)
    schematic = breakdown.read_netlist(write(tmp_path, SCHEMATIC, "schematic.spice"), "demo")
    with pytest.raises(BreakdownError, match="no wire of n1"):
        breakdown.worst_path(breakdown.read_netlist(path, "demo"), path, "n1", schematic)


def test_net_capacitance_counts_every_capacitor_on_the_net(tmp_path):
    total, coupling = breakdown.net_capacitance(netlist(tmp_path), "n1")
    assert total == pytest.approx(4e-15)
    assert coupling == pytest.approx(1.4e-15)


# CORE WIDTH

CORE = """.subckt demo A Y VDD VSS
XA_N n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XB_N Y n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMPP Y n1 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1
.ends
"""


def draw(path, gates):
    """One active a gate, each gate given as (left, height) in um, 0.13 um long."""
    import klayout.db as db
    from sfkit import kit

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    active, poly = (layout.layer(*kit.layer(name)) for name in ("Activ", "GatPoly"))
    for left, height in gates:
        x, h = round(left * 1000), round(height * 1000)
        cell.shapes(active).insert(db.Box(x - 300, 0, x + 430, h))
        cell.shapes(poly).insert(db.Box(x, -180, x + 130, h + 180))
    layout.write(str(path))
    return path


def test_the_core_extent_covers_the_core_actives(tmp_path):
    schematic = breakdown.read_netlist(write(tmp_path, CORE, "schematic.spice"), "demo")
    gds = draw(tmp_path / "demo.gds", [(1.0, 0.42), (3.0, 0.74), (4.0, 0.74), (10.0, 4.0)])
    assert breakdown.core_extent(gds, schematic) == (pytest.approx(0.7), pytest.approx(4.43))


def test_a_core_whose_gates_differ_from_the_schematic_is_refused(tmp_path):
    schematic = breakdown.read_netlist(write(tmp_path, CORE, "schematic.spice"), "demo")
    gds = draw(tmp_path / "demo.gds", [(1.0, 0.42), (3.0, 0.74), (4.0, 4.0), (10.0, 0.74)])
    with pytest.raises(BreakdownError, match="not the core's fingers"):
        breakdown.core_extent(gds, schematic)
    with pytest.raises(BreakdownError, match="does not exist"):
        breakdown.core_extent(tmp_path / "nothing.gds", schematic)
    short = draw(tmp_path / "short.gds", [(1.0, 0.42), (3.0, 0.74), (4.0, 0.74)])
    with pytest.raises(BreakdownError, match="3 gates"):
        breakdown.core_extent(short, schematic)


def test_a_garbled_layout_is_refused(tmp_path):
    schematic = breakdown.read_netlist(write(tmp_path, CORE, "schematic.spice"), "demo")
    with pytest.raises(BreakdownError, match="cannot read"):
        breakdown.core_extent(write(tmp_path, "not a layout", "demo.gds"), schematic)


def test_drivers_missing_from_their_netlist_are_refused(tmp_path):
    with pytest.raises(BreakdownError, match="no subcircuit sg13g2_inv_1"):
        breakdown.subcircuit_text(write(tmp_path, SCHEMATIC), "sg13g2_inv_1")
