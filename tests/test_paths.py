import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import paths  # noqa: E402
from benches.paths import PathError, PathMiss  # noqa: E402

SCRIPT = ROOT / "benches" / "paths.py"

# MPD in two fingers on A, MPP on H, MPU on G and a pre-driver finger that is no output device
NETLIST = """* demo, extracted by Magic
.subckt demo A Y VDD VSS
X0 Y__t0 A__t0 VSS__t0 VSS__b sg13_lv_nmos w=1u l=0.13u
X1 VSS__t1 A__t0 Y__t1 VSS__b sg13_lv_nmos w=1u l=0.13u
X2 Y__t2 h VDD__t2 VDD__b sg13_lv_pmos w=1u l=0.13u
X3 VDD__t3 g__a_1_2t0 Y__t3 VSS__b sg13_lv_nmos w=1u l=0.13u
X4 g__a_1_2t1 A__t0 VSS__t4 VSS__b sg13_lv_nmos w=0.5u l=0.13u
Rw0 Y Y__n0 {y_common}
Rw1 Y__n0 Y__t0 {y_mpd}
Rw2 Y__n0 Y__t1 {y_mpd}
Rw3 Y__n0 Y__t2 {y_mpp}
Rw4 Y__n0 Y__t3 {y_mpu}
Rw5 VSS VSS__t0 {vss_mpd}
Rw6 VSS VSS__t1 {vss_mpd}
Rw7 VSS VSS__t4 7
Rw8 VDD VDD__t2 {vdd_mpp}
Rw9 VDD VDD__t3 {vdd_mpu}
Rw10 A A__t0 3
Rw11 g g__a_1_2t0 2
Rw12 g g__a_1_2t1 2
Cw0 Y__n0 VSS 1e-15
.ends demo
"""
DEFAULTS = {"y_common": 1.0, "y_mpd": 4.0, "y_mpp": 1.0, "y_mpu": 0.5, "vss_mpd": 6.0, "vdd_mpp": 4.0, "vdd_mpu": 2.5}

# NAND2 twin, PMOS on A and on B, and the pull-down stack through YN
TWIN = """* demo, extracted by Magic
.subckt demo A B Y VDD VSS
X0 Y__t0 A__t0 VDD__t0 VDD__b sg13_lv_pmos w=3.44u l=0.13u
X1 VDD__t1 B__t0 Y__t1 VDD__b sg13_lv_pmos w=3.44u l=0.13u
X2 Y__t2 A__t0 YN__t0 VSS__b sg13_lv_nmos w=3.92u l=0.13u
X3 YN__t1 B__t0 VSS__t3 VSS__b sg13_lv_nmos w=3.92u l=0.13u
Rw0 Y Y__n0 {y_common}
Rw1 Y__n0 Y__t0 {y_mppa}
Rw2 Y__n0 Y__t1 {y_mppb}
Rw3 Y__n0 Y__t2 {y_mpd}
Rw4 VDD VDD__t0 {vdd_mppa}
Rw5 VDD VDD__t1 {vdd_mppb}
Rw6 VSS VSS__t3 {vss_mpd}
Rw7 A A__t0 3
Rw8 B B__t0 3
Rw9 YN__t0 YN__t1 {yn}
Cw0 Y__n0 VSS 1e-15
Cw1 YN__t0 VSS 1e-16
.ends demo
"""
TWIN_DEFAULTS = {"y_common": 1.0, "y_mppa": 2.0, "y_mppb": 3.0, "y_mpd": 1.5,
                 "vdd_mppa": 4.0, "vdd_mppb": 5.0, "vss_mpd": 6.0, "yn": 0.4}

# NAND2 with MPP on H and MPU on G, its pre-driver pulling G down through a stack of its own
NCMOS = """* demo, extracted by Magic
.subckt demo A B Y VDD VSS
X0 Y__t0 h__t0 VDD__t0 VDD__b sg13_lv_pmos w=4u l=0.13u
X1 VDD__t1 g__t0 Y__t1 VSS__b sg13_lv_nmos w=4u l=0.13u
X2 Y__t2 A__t0 a_12_34# VSS__b sg13_lv_nmos w=4.4u l=0.13u
X3 a_12_34# B__t0 VSS__t3 VSS__b sg13_lv_nmos w=4.4u l=0.13u
X4 g__t1 A__t1 VDD__t4 VDD__b sg13_lv_pmos w=1.4u l=0.13u
X5 VDD__t4 B__t1 g__t1 VDD__b sg13_lv_pmos w=1.4u l=0.13u
X6 g__t1 A__t1 a_56_78# VSS__b sg13_lv_nmos w=1u l=0.13u
X7 a_56_78# B__t1 VSS__t7 VSS__b sg13_lv_nmos w=1u l=0.13u
X8 h__t1 g__t0 VDD__t8 VDD__b sg13_lv_pmos w=1u l=0.13u
X9 VSS__t7 g__t0 h__t1 VSS__b sg13_lv_nmos w=1u l=0.13u
Rw0 Y Y__n0 1.0
Rw1 Y__n0 Y__t0 1.0
Rw2 Y__n0 Y__t1 0.5
Rw3 Y__n0 Y__t2 2.0
Rw4 VDD VDD__t0 4.0
Rw5 VDD VDD__t1 2.5
Rw6 VSS VSS__t3 6.0
Rw7 VSS VSS__t7 0.2
Rw8 VDD VDD__t4 7
Rw9 VDD VDD__t8 7
Rw10 A A__t0 3
Rw11 A A__t1 3
Rw12 B B__t0 3
Rw13 B B__t1 3
Rw14 g__t0 g__t1 2
Rw15 h__t0 h__t1 2
Cw0 Y__n0 VSS 1e-15
.ends demo
"""

# Register stage on Q, MPU on G, MPP on S and MPD on S in two fingers. The core's Q_N inverter, S
# driver and G driver, its stack included, are no output devices and sit on long wires.
REGISTER = """* demo, extracted by Magic
.subckt demo CLK D RESET_B Q Q_N VDD VSS
X0 VDD__t0 g__t0 Q__t0 VSS__b sg13_lv_nmos w=4.3u l=0.13u
X1 Q__t1 s__t0 VDD__t1 VDD__b sg13_lv_pmos w=3.85u l=0.13u
X2 Q__t2 s__t0 VSS__t2 VSS__b sg13_lv_nmos w=4.3u l=0.13u
X3 VSS__t3 s__t0 Q__t3 VSS__b sg13_lv_nmos w=4.3u l=0.13u
X4 Q_N__t0 sd VSS__t4 VSS__b sg13_lv_nmos w=0.74u l=0.13u
X5 Q_N__t1 sd VDD__t5 VDD__b sg13_lv_pmos w=1.12u l=0.13u
X6 s__t1 sd VSS__t6 VSS__b sg13_lv_nmos w=0.74u l=0.13u
X7 x cp nxa VSS__b sg13_lv_nmos w=3u l=0.13u
X8 nxa m2 VSS__t8 VSS__b sg13_lv_nmos w=3u l=0.13u
X9 g__t1 x VSS__t9 VSS__b sg13_lv_nmos w=2.5u l=0.13u
Rw0 Q Q__n0 {q_common}
Rw1 Q__n0 Q__t0 {q_mpu}
Rw2 Q__n0 Q__t1 {q_mpp}
Rw3 Q__n0 Q__t2 {q_mpd}
Rw4 Q__n0 Q__t3 {q_mpd}
Rw5 VDD VDD__t0 {vdd_mpu}
Rw6 VDD VDD__t1 {vdd_mpp}
Rw7 VSS VSS__t2 {vss_mpd}
Rw8 VSS VSS__t3 {vss_mpd}
Rw9 Q_N Q_N__t0 30
Rw10 Q_N Q_N__t1 30
Rw11 VSS VSS__t4 20
Rw12 VDD VDD__t5 20
Rw13 VSS VSS__t6 20
Rw14 VSS VSS__t8 20
Rw15 VSS VSS__t9 20
Rw16 s__t0 s__t1 2
Rw17 g__t0 g__t1 2
Cw0 Q__n0 VSS 1e-15
.ends demo
"""
REGISTER_DEFAULTS = {"q_common": 1.0, "q_mpu": 0.5, "q_mpp": 1.5, "q_mpd": 4.0,
                     "vdd_mpu": 2.0, "vdd_mpp": 3.0, "vss_mpd": 5.0}


def write(tmp_path, replace=(), netlist=NETLIST, defaults=DEFAULTS, **values):
    text = netlist.format(**{**defaults, **values})
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "demo.spice"
    path.write_text(text)
    return path


def solved(tmp_path, replace=(), netlist=NETLIST, defaults=DEFAULTS, **values):
    return paths.device_paths(write(tmp_path, replace, netlist, defaults, **values), "demo")


def twin(tmp_path, replace=(), **values):
    return solved(tmp_path, replace, TWIN, TWIN_DEFAULTS, **values)


def twin_devices(tmp_path, replace=(), **values):
    return paths.output_devices(write(tmp_path, replace, TWIN, TWIN_DEFAULTS, **values), "demo")


def register(tmp_path, replace=(), **values):
    return write(tmp_path, replace, REGISTER, REGISTER_DEFAULTS, **values)


def added(devices, wires):
    """Replacements that put device lines ahead of the wires and resistors ahead of the capacitors."""
    return [("Rw0 ", "".join(line + "\n" for line in devices) + "Rw0 "),
            ("Cw0 ", "".join(line + "\n" for line in wires) + "Cw0 ")]


# PATHS

def test_every_output_device_by_role(tmp_path):
    found = solved(tmp_path)
    assert list(found) == ["mpu", "mpp", "mpd"]
    expected = {"mpu": ("VDD", 1.5, 2.5), "mpp": ("VDD", 2.0, 4.0), "mpd": ("VSS", 3.0, 3.0)}
    for role, (supply, y, rail) in expected.items():
        assert found[role]["supply_net"] == supply
        assert found[role]["y"] == pytest.approx(y)
        assert found[role]["supply"] == pytest.approx(rail)


def test_split_topology_names_both_pmos(tmp_path):
    found = solved(tmp_path, replace=[
        ("Rw0 ", "X5 VDD__t5 A__t0 Y__t5 VDD__b sg13_lv_pmos w=0.6u l=0.13u\nRw0 "),
        ("Cw0 ", "Rw13 Y__n0 Y__t5 6\nRw14 VDD VDD__t5 9\nCw0 ")])
    assert list(found) == ["mpu", "mpp", "mppa", "mpd"]
    assert found["mpp"]["y"] == pytest.approx(2.0)
    assert found["mppa"]["y"] == pytest.approx(7.0)
    assert found["mppa"]["supply"] == pytest.approx(9.0)


# STACKS

def test_twin_nand_stack_and_both_pmos(tmp_path):
    found = twin(tmp_path)
    assert list(found) == ["mppa", "mppb", "mpd"]
    expected = {"mppa": ("VDD", 3.0, 4.0), "mppb": ("VDD", 4.0, 5.0), "mpd": ("VSS", 2.5, 6.4)}
    for role, (supply, y, rail) in expected.items():
        assert found[role]["supply_net"] == supply
        assert found[role]["y"] == pytest.approx(y)
        assert found[role]["supply"] == pytest.approx(rail)
    assert found["mpd"]["stack_net"] == "YN" and found["mpd"]["stack"] == pytest.approx(0.4)
    assert "stack" not in found["mppa"] and "stack" not in found["mppb"]

    devices = twin_devices(tmp_path)
    assert devices["mpd"]["gates"] == ("A", "B")
    assert devices["mpd"]["output_nodes"] == {"Y__t2"} and devices["mpd"]["supply_nodes"] == {"VSS__t3"}
    assert devices["mpd"]["upper_nodes"] == {"YN__t0"} and devices["mpd"]["lower_nodes"] == {"YN__t1"}
    assert paths.output_paths(write(tmp_path, (), TWIN, TWIN_DEFAULTS), "demo",
                              "sg13_lv_nmos", "VSS") == pytest.approx(8.9)
    values = paths.figures("demo", found)
    assert "demo_mppb_supply_ohm" in values and values["demo_mpd_stack_ohm"] == pytest.approx(0.4)
    assert "demo_mppa_stack_ohm" not in values


@pytest.mark.parametrize("upper, lower", [
    ("YN", "YN"), ("yn__t0", "yn__t1"), ("a_12_34#", "a_12_34#"), ("a_12_34#__t0", "a_12_34#__t1"),
], ids=["whole", "lower_case_pieces", "anonymous", "anonymous_pieces"])
def test_stack_net_names(tmp_path, upper, lower):
    devices = twin_devices(tmp_path, replace=[("YN__t0", upper), ("YN__t1", lower)])
    assert devices["mpd"]["output_nodes"] == {"Y__t2"} and devices["mpd"]["supply_nodes"] == {"VSS__t3"}
    assert devices["mpd"]["upper_nodes"] == {upper} and devices["mpd"]["lower_nodes"] == {lower}
    assert twin(tmp_path, replace=[("YN__t0", upper), ("YN__t1", lower)])["mpd"]["stack"] == pytest.approx(
        0.0 if upper == lower else 0.4)


def test_ncmos_nand_leaves_the_pre_driver_out(tmp_path):
    path = write(tmp_path, netlist=NCMOS)
    devices = paths.output_devices(path, "demo")
    assert list(devices) == ["mpu", "mpp", "mpd"]
    assert devices["mpd"]["gates"] == ("A", "B")
    assert devices["mpd"]["output_nodes"] == {"Y__t2"} and devices["mpd"]["supply_nodes"] == {"VSS__t3"}
    assert devices["mpu"]["supply_nodes"] == {"VDD__t1"}

    found = paths.device_paths(path, "demo")
    expected = {"mpu": ("VDD", 1.5, 2.5), "mpp": ("VDD", 2.0, 4.0), "mpd": ("VSS", 3.0, 6.0)}
    for role, (supply, y, rail) in expected.items():
        assert found[role]["supply_net"] == supply
        assert found[role]["y"] == pytest.approx(y)
        assert found[role]["supply"] == pytest.approx(rail)

    # one active for both devices, so one node and no wire
    assert found["mpd"]["stack_net"] == "A_12_34#" and found["mpd"]["stack"] == 0.0


# The second pair of fingers has a stack node of its own, wired with 0.6 ohm in parallel with
# the first pair's 0.4 ohm, or wired to the first pair's lower node.
@pytest.mark.parametrize("upper, lower, wire, stack", [
    ("YN__t2", "YN__t3", "Rw12 YN__t2 YN__t3 0.6", 0.24),
    ("a_7_8#", "a_7_8#__t1", "Rw12 a_7_8# a_7_8#__t1 0.6", 0.24),
    ("YN__t2", "YN__t1", "Rw12 YN__t2 YN__t1 0.6", 0.24),
    ("YN__t2", "YN__t1", "Rw12 YN__t0 YN__t2 0.6", 0.4),
], ids=["one_stack_net", "two_stack_nets", "upper_fingers_on_one_lower_node", "upper_fingers_joined"])
def test_stack_in_fingers(tmp_path, upper, lower, wire, stack):
    replace = added([f"X4 {upper} A__t0 Y__t4 VSS__b sg13_lv_nmos w=3.92u l=0.13u",
                     f"X5 VSS__t5 B__t0 {lower} VSS__b sg13_lv_nmos w=3.92u l=0.13u"],
                    ["Rw10 Y__n0 Y__t4 3.0", "Rw11 VSS VSS__t5 6.0", wire])
    devices = twin_devices(tmp_path, replace, y_mpd=3.0)
    assert devices["mpd"]["output_nodes"] == {"Y__t2", "Y__t4"}
    assert devices["mpd"]["supply_nodes"] == {"VSS__t3", "VSS__t5"}
    assert devices["mpd"]["upper_nodes"] == {"YN__t0", upper}
    assert devices["mpd"]["lower_nodes"] == {"YN__t1", lower}

    found = twin(tmp_path, replace, y_mpd=3.0)
    assert list(found) == ["mppa", "mppb", "mpd"]
    assert found["mpd"]["y"] == pytest.approx(2.5)
    assert found["mpd"]["stack"] == pytest.approx(stack)
    assert found["mpd"]["supply"] == pytest.approx(3.0 + stack)


# The stack's own wire decides the supply order in the last two cases, where the pull-down's VSS
# wire alone is less than mppb's VDD wire.
@pytest.mark.parametrize("values, y_role, supply_role", [
    ({"y_mpd": 3.0, "y_mppb": 2.0, "vss_mpd": 7.6, "vdd_mppb": 5.0}, "mpd", "mpd"),
    ({"y_mpd": 1.5, "y_mppb": 3.0, "vss_mpd": 6.0, "vdd_mppb": 8.0}, "mppb", "mppb"),
    ({"y_mpd": 1.5, "y_mppb": 3.0, "vss_mpd": 5.0, "yn": 3.0, "vdd_mppb": 7.0}, "mppb", "mpd"),
    ({"y_mpd": 1.5, "y_mppb": 3.0, "vss_mpd": 5.0, "yn": 2.0, "vdd_mppb": 8.0}, "mppb", "mppb"),
], ids=["mpd_worse", "mppb_worse", "stack_makes_mpd_worse", "stack_leaves_mppb_worse"])
def test_worst_device_of_the_twin_nand(tmp_path, values, y_role, supply_role):
    worst = paths.worst_paths(twin(tmp_path, **values))
    assert worst["y"][0] == y_role and worst["y"][1] == pytest.approx(4.0)
    assert worst["supply"][0] == supply_role and worst["supply"][1] == pytest.approx(8.0)


# REGISTERS

def test_register_stage_by_its_q_terminals(tmp_path):
    found = paths.device_paths(register(tmp_path), "demo")
    assert list(found) == ["mpu", "mpp", "mpd"]
    expected = {"mpu": ("VDD", 1.5, 2.0), "mpp": ("VDD", 2.5, 3.0), "mpd": ("VSS", 3.0, 2.5)}
    for role, (supply, q, rail) in expected.items():
        assert found[role]["output_net"] == "Q" and found[role]["supply_net"] == supply
        assert found[role]["y"] == pytest.approx(q)
        assert found[role]["supply"] == pytest.approx(rail)
    assert paths.check_paths(found) == {"y": ("mpd", pytest.approx(3.0)), "supply": ("mpp", pytest.approx(3.0))}
    assert paths.output_paths(register(tmp_path), "demo", "sg13_lv_nmos", "VSS") == pytest.approx(5.5)


def test_register_core_is_no_output_device(tmp_path):
    devices = paths.output_devices(register(tmp_path), "demo")
    assert {role: device["gates"] for role, device in devices.items()} == {
        "mpu": ("G",), "mpp": ("S",), "mpd": ("S",)}
    assert devices["mpu"]["output_nodes"] == {"Q__t0"} and devices["mpu"]["supply_nodes"] == {"VDD__t0"}
    assert devices["mpp"]["output_nodes"] == {"Q__t1"} and devices["mpp"]["supply_nodes"] == {"VDD__t1"}
    assert devices["mpd"]["output_nodes"] == {"Q__t2", "Q__t3"}
    assert devices["mpd"]["supply_nodes"] == {"VSS__t2", "VSS__t3"}

    # a core device moved onto Q is an output device, and one without a role
    replace = [("X4 Q_N__t0 sd", "X4 Q__t4 sd")] + added([], ["Rw18 Q__n0 Q__t4 1"])
    with pytest.raises(PathError, match=re.escape("cannot tell the role of the sg13_lv_nmos on S, SD between Q "
                                                  "and VSS")):
        paths.device_paths(register(tmp_path, replace), "demo")


@pytest.mark.parametrize("replace, message", [
    ([("RESET_B Q Q_N", "RESET_B Q_N")], "demo has no output port Y or Q"),
    ([("Q__", "a_3_4#__")], "no output device between Q and VDD or VSS"),
    ([(line, "") for line in REGISTER.format(**REGISTER_DEFAULTS).splitlines(keepends=True)
      if line.startswith(("Rw0 ", "Rw1 ", "Rw2 ", "Rw3 ", "Rw4 "))], "demo has no wire resistance on Q"),
    ([("RESET_B Q Q_N", "RESET_B Q Q_N Y")], "demo has the ports Y and Q, so its output net is unclear"),
], ids=["no_q_port", "no_device_on_q", "no_wire_on_q", "q_and_y"])
def test_register_without_one_q_fails(tmp_path, replace, message):
    with pytest.raises(PathError, match=re.escape(message)):
        paths.device_paths(register(tmp_path, replace), "demo")


# LIMITS

# Each netlist puts the given ohms on the pull-down's output or VSS path: the inverter and the
# register through two fingers in parallel after 1 ohm of common output wire, the twin NAND2
# through its stack, with most of the supply path on VSS or on the stack net.
LIMIT_CASES = {
    "y": lambda tmp_path, ohms: solved(tmp_path, y_mpd=2 * (ohms - 1.0)),
    "supply": lambda tmp_path, ohms: solved(tmp_path, vss_mpd=2 * ohms),
    "stack_y": lambda tmp_path, ohms: twin(tmp_path, y_mpd=ohms - 1.0),
    "stack_supply": lambda tmp_path, ohms: twin(tmp_path, vss_mpd=ohms - 0.4),
    "stack_net_supply": lambda tmp_path, ohms: twin(tmp_path, vss_mpd=1.0, yn=ohms - 1.0),
    "register_y": lambda tmp_path, ohms: paths.device_paths(register(tmp_path, q_mpd=2 * (ohms - 1.0)), "demo"),
    "register_supply": lambda tmp_path, ohms: paths.device_paths(register(tmp_path, vss_mpd=2 * ohms), "demo"),
}


@pytest.mark.parametrize("case", sorted(LIMIT_CASES))
@pytest.mark.parametrize("over", [True, False], ids=["just_over", "just_under"])
def test_path_limits(tmp_path, case, over):
    kind = "supply" if case.endswith("supply") else "y"
    limit = {"y": 5.0, "supply": 10.0}[kind]  # the architecture's limits, written out
    ohms = limit + 0.01 if over else limit - 0.01
    found = LIMIT_CASES[case](tmp_path, ohms)
    other = "y" if kind == "supply" else "supply"
    net = "VSS" if kind == "supply" else "Q" if case.startswith("register") else "Y"
    if over:
        with pytest.raises(PathMiss, match=f"{net} path of mpd") as error:
            paths.check_paths(found)
        if case == "stack_net_supply":
            assert f"({ohms - 1.0:.3g} ohm of it on the stack net YN)" in str(error.value)
        paths.check_paths(found, [other])
    else:
        role, worst = paths.check_paths(found)[kind]
        assert role == "mpd" and worst == pytest.approx(ohms)


@pytest.mark.parametrize("values, role", [
    ({"y_mpd": 6.0, "y_mpp": 1.0, "vss_mpd": 16.0, "vdd_mpp": 4.0}, "mpd"),
    ({"y_mpd": 2.0, "y_mpp": 3.0, "vss_mpd": 4.0, "vdd_mpp": 8.0}, "mpp"),
], ids=["mpd_worse", "mpp_worse"])
def test_worst_device(tmp_path, values, role):
    worst = paths.worst_paths(solved(tmp_path, **values))
    assert worst["y"][0] == role and worst["y"][1] == pytest.approx(4.0)
    assert worst["supply"][0] == role and worst["supply"][1] == pytest.approx(8.0)


# SCHEMATIC

TWIN_SCHEMATIC = """.subckt demo A B Y VDD VSS
XMPPA Y A VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=1
XMPPB Y B VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=1
XMPDA Y A YN VSS sg13_lv_nmos w=3.60u l=0.13u ng=1
XMPDB YN B VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1
.ends
"""

# XMPDA straight to VSS and XMPDB gone, which reads as an inverter's pull-down on A
NO_STACK = [("X2 Y__t2 A__t0 YN__t0", "X2 Y__t2 A__t0 VSS__t2"),
            ("X3 YN__t1 B__t0 VSS__t3 VSS__b sg13_lv_nmos w=3.92u l=0.13u\n", ""),
            ("Rw6 VSS VSS__t3", "Rw6 VSS VSS__t2")]


def schematic(tmp_path, text=TWIN_SCHEMATIC):
    path = tmp_path / "demo_schematic.spice"
    path.write_text(text)
    return path


def test_twin_against_its_schematic(tmp_path):
    found = paths.device_paths(write(tmp_path, (), TWIN, TWIN_DEFAULTS), "demo", schematic(tmp_path))
    assert list(found) == ["mppa", "mppb", "mpd"]
    assert found["mpd"]["supply"] == pytest.approx(6.4)


@pytest.mark.parametrize("replace, message", [
    (NO_STACK, "mpd (sg13_lv_nmos on A/B through YN to VSS) where the extraction has mpd (sg13_lv_nmos on A to VSS)"),
    ([("X2 Y__t2 A__t0 YN__t0", "X2 Y__t2 A__t0 VSS__t2"), ("X3 YN__t1", "X3 VSS__t1")],
     "where the extraction has mpd (sg13_lv_nmos on A to VSS)"),
    ([("YN__t0", "a_1_2#"), ("YN__t1", "a_1_2#")],
     "where the extraction has mpd (sg13_lv_nmos on A/B through A_1_2# to VSS)"),
    ([("X1 VDD__t1 B__t0", "X1 VDD__t1 A__t0")], "which has mppa (sg13_lv_pmos on A to VDD), mppb"),
], ids=["no_stack_net", "stack_net_on_vss", "stack_net_of_another_name", "no_pmos_on_b"])
def test_nand2_that_differs_from_its_schematic_fails(tmp_path, replace, message):
    netlist = write(tmp_path, replace, TWIN, TWIN_DEFAULTS)
    with pytest.raises(PathError, match=re.escape(message)):
        paths.device_paths(netlist, "demo", schematic(tmp_path))


def test_nand2_without_its_stack_net_passes_only_unchecked(tmp_path):
    found = paths.output_devices(write(tmp_path, NO_STACK, TWIN, TWIN_DEFAULTS), "demo")
    assert found["mpd"]["gates"] == ("A",) and "stack_nets" not in found["mpd"]


def library_nand2(tmp_path, stack_net):
    text = NCMOS.replace("demo", "sf_nand2_4").replace("a_12_34#", stack_net)
    path = tmp_path / "sf_nand2_4.spice"
    path.write_text(text)
    return path


def test_library_cell_checked_against_its_own_schematic(tmp_path):
    found = paths.device_paths(library_nand2(tmp_path, "yn"), "sf_nand2_4")
    assert found["mpd"]["stack_net"] == "YN"

    for stack_net in ("a_12_34#", "VSS"):
        with pytest.raises(PathError, match=re.escape("cells/sf_nand2_4/sf_nand2_4.spice, which has mpd "
                                                      "(sg13_lv_nmos on A/B through YN to VSS)")):
            paths.device_paths(library_nand2(tmp_path, stack_net), "sf_nand2_4")


REGISTER_SCHEMATIC = """.subckt demo CLK D RESET_B Q Q_N VDD VSS
XQN_N Q_N sd VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XQN_P Q_N sd VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XSS_N S sd VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XNG_N G X VSS VSS sg13_lv_nmos w=2.50u l=0.13u ng=1
XMPU VDD G Q VSS sg13_lv_nmos w=90.30u l=0.13u ng=21
XMPP Q S VDD VDD sg13_lv_pmos w=11.55u l=0.13u ng=3
XMPD Q S VSS VSS sg13_lv_nmos w=17.30u l=0.13u ng=4
.ends
"""
REGISTER_MPU = "XMPU VDD G Q VSS sg13_lv_nmos w=90.30u l=0.13u ng=21\n"


@pytest.mark.parametrize("text, message", [
    (REGISTER_SCHEMATIC, None),
    (REGISTER_SCHEMATIC.replace(REGISTER_MPU, ""), "which has nothing more where the extraction has mpu "
                                                   "(sg13_lv_nmos on G to VDD)"),
    (REGISTER_SCHEMATIC.replace("RESET_B Q Q_N", "RESET_B Y Q_N"), "demo has no port Q"),
], ids=["same", "cmos_twin", "no_q_port"])
def test_register_against_its_schematic(tmp_path, text, message):
    netlist = register(tmp_path)
    if message is None:
        assert list(paths.device_paths(netlist, "demo", schematic(tmp_path, text))) == ["mpu", "mpp", "mpd"]
    else:
        with pytest.raises(PathError, match=re.escape(message)):
            paths.device_paths(netlist, "demo", schematic(tmp_path, text))


def library_register(tmp_path, cell, replace=()):
    text = register(tmp_path, replace).read_text().replace("demo", cell)
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


def test_library_register_checked_against_its_own_schematic(tmp_path):
    cmos = [("X0 VDD__t0 g__t0 Q__t0 VSS__b sg13_lv_nmos w=4.3u l=0.13u\n", "")]
    assert list(paths.output_devices(library_register(tmp_path, "sf_dfrbp_4"), "sf_dfrbp_4")) == [
        "mpu", "mpp", "mpd"]
    assert list(paths.output_devices(library_register(tmp_path, "sf_dfrbp_4_cmos", cmos), "sf_dfrbp_4_cmos")) == [
        "mpp", "mpd"]

    with pytest.raises(PathError, match=re.escape("cells/sf_dfrbp_4/sf_dfrbp_4.spice, which has mpu "
                                                  "(sg13_lv_nmos on G to VDD) where the extraction has nothing")):
        paths.output_devices(library_register(tmp_path, "sf_dfrbp_4", cmos), "sf_dfrbp_4")
    with pytest.raises(PathError, match=re.escape("cells/sf_dfrbp_4_cmos/sf_dfrbp_4_cmos.spice, which has nothing "
                                                  "more where the extraction has mpu (sg13_lv_nmos on G to VDD)")):
        paths.output_devices(library_register(tmp_path, "sf_dfrbp_4_cmos"), "sf_dfrbp_4_cmos")


def test_missing_schematic_or_cell_list_fails(tmp_path, monkeypatch):
    netlist = write(tmp_path, (), TWIN, TWIN_DEFAULTS)
    with pytest.raises(PathError, match="absent.spice is missing"):
        paths.device_paths(netlist, "demo", tmp_path / "absent.spice")
    with pytest.raises(PathError, match="no subcircuit demo"):
        paths.device_paths(netlist, "demo", schematic(tmp_path, TWIN_SCHEMATIC.replace("demo", "other")))

    monkeypatch.setattr(paths, "LIBRARY", tmp_path / "absent.toml")
    with pytest.raises(PathError, match="cannot read the cell list"):
        paths.device_paths(netlist, "demo")


# FAILURES

def test_cell_without_output_device_fails(tmp_path):
    replace = [(line, "") for line in NETLIST.format(**DEFAULTS).splitlines(keepends=True)
               if line.startswith(("X0", "X1", "X2", "X3"))]
    with pytest.raises(PathError, match="no output device"):
        solved(tmp_path, replace)


@pytest.mark.parametrize("replace, net", [
    ([("Rw1 Y__n0", "Rw1 Y__n9"), ("Rw2 Y__n0", "Rw2 Y__n9")], "Y"),
    ([("Rw8 VDD VDD__t2", "Rw8 VDD__n9 VDD__t2")], "VDD"),
], ids=["y", "supply"])
def test_port_reaching_no_terminal_of_a_device_fails(tmp_path, replace, net):
    with pytest.raises(PathError, match=f"no wire of {net} reaches"):
        solved(tmp_path, replace)


@pytest.mark.parametrize("replace", [
    [("X2 Y__t2 h VDD__t2", "X2 Y__t2 h VSS__t2")],
    [("X2 Y__t2 h VDD__t2 VDD__b sg13_lv_pmos", "X2 Y__t2 h VSS__t0 VSS__b sg13_lv_nmos")],
    [("X1 VSS__t1 A__t0", "X1 VSS__t1 B__t0")],
    [("X1 VSS__t1 A__t0 Y__t1", "X1 VDD__t1 A__t0 Y__t1")],
], ids=["pmos_pulls_down", "two_pull_downs", "fingers_on_two_gates", "one_gate_to_both_supplies"])
def test_ambiguous_roles_fail(tmp_path, replace):
    with pytest.raises(PathError, match="role|both"):
        solved(tmp_path, replace)


STRAIGHT_WIRES = ["Rw10 Y__n0 Y__t4 2", "Rw11 VSS VSS__t4 2"]
UNCLEAR = [
    pytest.param(added(["X4 Y__t4 A__t0 VSS__t4 VSS__b sg13_lv_nmos w=1u l=0.13u"], STRAIGHT_WIRES),
                 "stack on A/B and by the NMOS on A straight to VSS", id="finger_straight_to_vss"),
    pytest.param(added(["X4 Y__t4 C__t0 VSS__t4 VSS__b sg13_lv_nmos w=1u l=0.13u"], STRAIGHT_WIRES),
                 "stack on A/B and by the NMOS on C straight to VSS", id="pull_down_beside_the_stack"),
    pytest.param(added(["X4 YN__t2 A__t0 VSS__t4 VSS__b sg13_lv_nmos w=1u l=0.13u"], ["Rw10 VSS VSS__t4 2"]),
                 "on A at Y and on A, B at VSS", id="stack_net_straight_to_vss_on_a"),
    pytest.param([("X3 YN__t1 B__t0", "X3 YN__t1 A__t0")], "on A at Y and on A at VSS",
                 id="one_gate_on_both_sides"),
    pytest.param([("X3 YN__t1 B__t0 VSS__t3", "X3 YN__t1 B__t0 a_9_9#")]
                 + added(["X4 a_9_9# C__t0 VSS__t3 VSS__b sg13_lv_nmos w=3.92u l=0.13u"], []),
                 "X3 carries the stack net YN on to A_9_9#, and a stack of more than two devices",
                 id="third_device"),
    pytest.param([("X3 YN__t1 B__t0 VSS__t3", "X3 YN__t1 B__t0 VDD__t3"), ("Rw6 VSS VSS__t3", "Rw6 VDD VDD__t3")],
                 "sg13_lv_nmos stack from Y through YN to VDD has no role", id="stack_to_vdd"),
    pytest.param([("X0 Y__t0 A__t0 VDD__t0", "X0 Y__t0 A__t0 a_1_1#"),
                  ("X1 VDD__t1 B__t0 Y__t1", "X1 VDD__t1 B__t0 a_1_1#")],
                 "sg13_lv_pmos stack from Y through A_1_1# to VDD has no role", id="pmos_stack"),
    pytest.param([("X3 YN__t1 B__t0 VSS__t3", "X3 YN__t1 B__t0 A__t0")],
                 "stack net YN reaches the port A through X3", id="stack_net_reaches_a_port"),
    pytest.param([("YN__t0", "B__t9"), ("YN__t1", "B__t9")], "joins Y to the port B", id="stack_net_is_a_port"),
    pytest.param(added([], ["Rw10 YN__t1 VSS 0.1"]), "resistor Rw10 joins the stack net YN to VSS",
                 id="resistor_off_the_stack_net"),
    pytest.param([("X3 YN__t1 B__t0 VSS__t3 VSS__b sg13_lv_nmos w=3.92u l=0.13u\n", "")],
                 "through YN reaches no supply", id="no_lower_device"),
    pytest.param([("X3 YN__t1 B__t0 VSS__t3 VSS__b", "X3 YN__t1 B__t0 VSS__t3 YN__t1")],
                 "gate or bulk of X3", id="stack_net_on_a_bulk"),
    pytest.param(added(["X4 Y__t4 B__t0 a_7_8# VSS__b sg13_lv_nmos w=3.92u l=0.13u",
                        "X5 a_7_8# A__t0 VSS__t5 VSS__b sg13_lv_nmos w=3.92u l=0.13u"],
                       ["Rw10 Y__n0 Y__t4 3", "Rw11 VSS VSS__t5 6"]),
                 "stacks on A/B and B/A", id="stacks_in_both_orders"),
    pytest.param(added(["X4 Y__t0 A__t0 Y__t1 VSS__b sg13_lv_nmos w=1u l=0.13u"], []),
                 "X4 has both ends of its channel on Y", id="channel_across_y"),
]


@pytest.mark.parametrize("replace, message", UNCLEAR)
def test_unclear_stacks_fail(tmp_path, replace, message):
    with pytest.raises(PathError, match=re.escape(message)):
        twin(tmp_path, replace)


# The stack's two devices must meet on the stack net's own wire. A join through the channel of a
# third device, or no join at all, is refused.
UNJOINED = [
    pytest.param([("Rw9 YN__t0 YN__t1 0.4\n", "")]
                 + added(["X4 YN__t0 C__t0 YN__t1 VSS__b sg13_lv_nmos w=1u l=0.13u"], []),
                 "X4 has both ends of its channel on YN", id="device_across_the_stack_net"),
    pytest.param([("Rw9 YN__t0 YN__t1 0.4\n", ""), ("X3 YN__t1 B__t0", "X3 a_5_5# B__t0")]
                 + added(["X4 YN__t0 C__t0 a_5_5# VSS__b sg13_lv_nmos w=1u l=0.13u"], []),
                 "X4 carries the stack net YN on to A_5_5#", id="device_to_the_lower_device"),
    pytest.param(added(["X4 Y__t4 A__t0 YN__t2 VSS__b sg13_lv_nmos w=3.92u l=0.13u",
                        "X5 YN__t2 C__t0 YN__t1 VSS__b sg13_lv_nmos w=1u l=0.13u"], ["Rw10 Y__n0 Y__t4 3"]),
                 "X5 has both ends of its channel on YN", id="upper_finger_through_a_device"),
    pytest.param([("Rw9 YN__t0 YN__t1 0.4\n", "")], "no wire of the stack net YN joins YN__t0 to YN__t1",
                 id="no_wire"),
    pytest.param(added(["X4 Y__t4 A__t0 YN__t2 VSS__b sg13_lv_nmos w=3.92u l=0.13u"], ["Rw10 Y__n0 Y__t4 3"]),
                 "no wire of the stack net YN joins YN__t2 to YN__t1", id="upper_finger_left_open"),
    pytest.param(added(["X4 VSS__t4 B__t0 YN__t2 VSS__b sg13_lv_nmos w=3.92u l=0.13u"], ["Rw10 VSS VSS__t4 3"]),
                 "no wire of the stack net YN joins YN__t2 to YN__t0", id="lower_finger_left_open"),
]


@pytest.mark.parametrize("replace, message", UNJOINED)
def test_stack_joined_only_by_its_own_wire(tmp_path, replace, message):
    with pytest.raises(PathError, match=re.escape(message)):
        twin(tmp_path, replace)


def test_stack_net_driving_a_gate_fails(tmp_path):
    replace = added(["X4 VDD__t4 YN__t0 VSS__t4 VSS__b sg13_lv_nmos w=1u l=0.13u"], ["Rw10 VSS VSS__t4 2"])
    with pytest.raises(PathError, match="YN, below a device on Y, also reaches the gate or bulk of X4"):
        twin(tmp_path, replace)

    # the pre-driver's own stack net driving a gate leaves the output devices alone
    path = write(tmp_path, [("X9 VSS__t7 g__t0 h__t1", "X9 VSS__t7 a_56_78# h__t1")], NCMOS)
    assert list(paths.output_devices(path, "demo")) == ["mpu", "mpp", "mpd"]


def test_unread_stack_device_fails(tmp_path):
    with pytest.raises(PathError, match="cannot read the device line X3"):
        twin(tmp_path, replace=[("X3 YN__t1 B__t0 VSS__t3 VSS__b", "X3 YN__t1 B__t0 VSS__t3")])


def test_garbled_resistor_fails(tmp_path):
    path = write(tmp_path, replace=[("Rw3 Y__n0 Y__t2 1.0", "Rw3 Y__n0 Y__t2 one")])
    with pytest.raises(PathError, match="Rw3"):
        paths.device_paths(path, "demo")


def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(PathError, match="X2"):
        solved(tmp_path, replace=[(" w=1u l=0.13u\nX3", "\nX3")])


def test_capacitance_only_netlist_fails(tmp_path):
    text = "\n".join([".subckt demo A Y VDD VSS",
                      "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
                      "X1 Y h VDD VDD sg13_lv_pmos w=1u l=0.13u",
                      "C0 Y VSS 1e-15", ".ends", ""])
    path = tmp_path / "demo.spice"
    path.write_text(text)
    with pytest.raises(PathError, match="RC extraction"):
        paths.device_paths(path, "demo")


def test_missing_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(PathError, match="cannot read"):
        paths.device_paths(tmp_path / "absent.spice", "demo")
    with pytest.raises(PathError, match="no subcircuit nocell"):
        paths.device_paths(write(tmp_path), "nocell")


# COMMAND

def run(*args, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    result = run(write(tmp_path), "demo", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "demo_mpu_y_ohm = 1.5", "demo_mpu_supply_ohm = 2.5",
        "demo_mpp_y_ohm = 2", "demo_mpp_supply_ohm = 4",
        "demo_mpd_y_ohm = 3", "demo_mpd_supply_ohm = 3",
        "demo_y_worst_ohm = 3", "demo_supply_worst_ohm = 4",
    ]
    assert result.stderr == ""


def test_command_names_the_register_figures_after_q(tmp_path):
    result = run(register(tmp_path), "demo", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "demo_mpu_q_ohm = 1.5", "demo_mpu_supply_ohm = 2",
        "demo_mpp_q_ohm = 2.5", "demo_mpp_supply_ohm = 3",
        "demo_mpd_q_ohm = 3", "demo_mpd_supply_ohm = 2.5",
        "demo_q_worst_ohm = 3", "demo_supply_worst_ohm = 3",
    ]

    result = run(register(tmp_path, q_mpd=10.0), "demo", cwd=tmp_path)
    assert result.returncode != 0
    assert "Q path of mpd is 6 ohm, over 5" in result.stderr


def test_command_prints_the_stack_on_its_own_line(tmp_path):
    result = run(write(tmp_path, (), TWIN, TWIN_DEFAULTS), "demo", "--schematic", schematic(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[4:7] == [
        "demo_mpd_y_ohm = 2.5", "demo_mpd_supply_ohm = 6.4", "demo_mpd_stack_ohm = 0.4"]

    result = run(write(tmp_path, NO_STACK, TWIN, TWIN_DEFAULTS), "demo", "--schematic", schematic(tmp_path),
                 cwd=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "through YN to VSS" in result.stderr


def test_command_fails_on_a_miss_and_on_a_read_error(tmp_path):
    result = run(write(tmp_path, vdd_mpp=12.0), "demo", cwd=tmp_path)
    assert result.returncode != 0
    assert "demo_supply_worst_ohm = 12" in result.stdout.splitlines()
    assert "VDD path of mpp is 12 ohm" in result.stderr

    result = run(tmp_path / "absent.spice", "demo", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
