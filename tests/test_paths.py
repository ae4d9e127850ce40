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


def write(tmp_path, replace=(), **values):
    text = NETLIST.format(**{**DEFAULTS, **values})
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "demo.spice"
    path.write_text(text)
    return path


def solved(tmp_path, replace=(), **values):
    return paths.device_paths(write(tmp_path, replace, **values), "demo")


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


# LIMITS

@pytest.mark.parametrize("ohms, passes", [(5.01, False), (4.99, True)])
def test_y_limit(tmp_path, ohms, passes):
    found = solved(tmp_path, y_mpd=2 * (ohms - 1.0))
    if passes:
        role, worst = paths.check_paths(found)["y"]
        assert role == "mpd" and worst == pytest.approx(ohms)
    else:
        with pytest.raises(PathMiss, match="Y path of mpd"):
            paths.check_paths(found)
        paths.check_paths(found, ["supply"])


@pytest.mark.parametrize("ohms, passes", [(10.01, False), (9.99, True)])
def test_supply_limit(tmp_path, ohms, passes):
    found = solved(tmp_path, vss_mpd=2 * ohms)
    if passes:
        role, worst = paths.check_paths(found)["supply"]
        assert role == "mpd" and worst == pytest.approx(ohms)
    else:
        with pytest.raises(PathMiss, match="VSS path of mpd"):
            paths.check_paths(found)
        paths.check_paths(found, ["y"])


@pytest.mark.parametrize("values, role", [
    ({"y_mpd": 6.0, "y_mpp": 1.0, "vss_mpd": 16.0, "vdd_mpp": 4.0}, "mpd"),
    ({"y_mpd": 2.0, "y_mpp": 3.0, "vss_mpd": 4.0, "vdd_mpp": 8.0}, "mpp"),
], ids=["mpd_worse", "mpp_worse"])
def test_worst_device(tmp_path, values, role):
    worst = paths.worst_paths(solved(tmp_path, **values))
    assert worst["y"][0] == role and worst["y"][1] == pytest.approx(4.0)
    assert worst["supply"][0] == role and worst["supply"][1] == pytest.approx(8.0)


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


def test_command_fails_on_a_miss_and_on_a_read_error(tmp_path):
    result = run(write(tmp_path, vdd_mpp=12.0), "demo", cwd=tmp_path)
    assert result.returncode != 0
    assert "demo_supply_worst_ohm = 12" in result.stdout.splitlines()
    assert "VDD path of mpp is 12 ohm" in result.stderr

    result = run(tmp_path / "absent.spice", "demo", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
