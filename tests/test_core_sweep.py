import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "register_core"))
import sweep  # noqa: E402

GRID_TEXT = """
[objective]
figure = "sf_dfrbp_4_cmos_td_ps"
corner = "tt"
load = "1p"
flat = 0.01
constraints = ["dfrbp_4_reset"]

[bench]
name = "clk2q"
loads = ["0.3p", "1p"]
confirm = ["ss"]

[run]
jobs = 5

[fingers]
nmos_max = 1.50
pmos_max = 2.25
least = 0.42

[axis.gate]
devices = ["XTM", "XTS"]

[axis.master]
devices = ["XIM"]

[axis.s]
devices = ["XSS"]

[[block]]
gate = {nmos = [0.42, 0.74, 1.12], pmos_ratio = [1.0, 1.5, 2.0]}
master = {nmos = [0.42, 0.74, 1.12], pmos_ratio = [1.5]}
s = {nmos = [0.74, 1.48, 2.22, 2.96], pmos_ratio = [1.5]}

[[block]]
gate = {nmos = [0.42], pmos_ratio = [1.0]}
master = {nmos = [0.74], pmos_ratio = [1.5]}
s = {nmos = [4.44], pmos_ratio = [1.5]}
"""
GRID = sweep.load_grid(GRID_TEXT)
WHERE = "clk2q/tt_cload_1p"
RESET = {"name": "reset", "figure": "clk2q.dfrbp_4_cmos_reset_frac", "max": 0.1, "at": {"cload": ["1p"]}}


def point(label, delay, core, reset=0.0, status="ok"):
    figures = {WHERE: {"sf_dfrbp_4_cmos_td_ps": delay, "dfrbp_4_cmos_reset_frac": reset}}
    found = {"label": label, "core_um": core, "runs": {("schematic", "tt"): {"status": status, "figures": figures}}}
    return sweep.evaluate(found, GRID, [RESET])


# CHOICE

@pytest.mark.parametrize("first, second", [(440.0, 430.0), (430.0, 440.0)])
def test_least_delay_wins_in_either_order(first, second):
    chosen, _ = sweep.pick([point("a", first, 10.0), point("b", second, 10.0)], 0.01)
    assert chosen["delay"] == 430.0


@pytest.mark.parametrize("order", [1, -1])
def test_flat_optimum_takes_the_smaller_core(order):
    points = [point("fast", 430.0, 12.0), point("small", 434.0, 8.0)][::order]
    chosen, optimum = sweep.pick(points, 0.01)
    assert chosen["label"] == "small"
    assert len(optimum) == 2


@pytest.mark.parametrize("delay, label", [(430.0 * 1.0099, "small"), (430.0 * 1.0101, "fast")])
def test_flat_optimum_ends_at_one_percent(delay, label):
    chosen, _ = sweep.pick([point("fast", 430.0, 12.0), point("small", delay, 8.0)], 0.01)
    assert chosen["label"] == label


def test_failed_run_is_never_picked():
    chosen, _ = sweep.pick([point("broken", 300.0, 4.0, status="failed: refused"), point("good", 440.0, 10.0)], 0.01)
    assert chosen["label"] == "good"


def test_point_without_the_objective_figure_is_never_picked():
    lacking = point("lacking", 300.0, 4.0)
    del lacking["runs"][("schematic", "tt")]["figures"][WHERE]["sf_dfrbp_4_cmos_td_ps"]
    sweep.evaluate(lacking, GRID, [RESET])
    assert lacking["status"].startswith("failed")
    chosen, _ = sweep.pick([lacking, point("good", 440.0, 10.0)], 0.01)
    assert chosen["label"] == "good"


def test_point_without_a_constraint_figure_is_never_picked():
    lacking = point("lacking", 300.0, 4.0)
    del lacking["runs"][("schematic", "tt")]["figures"][WHERE]["dfrbp_4_cmos_reset_frac"]
    sweep.evaluate(lacking, GRID, [RESET])
    chosen, _ = sweep.pick([lacking, point("good", 440.0, 10.0)], 0.01)
    assert chosen["label"] == "good"


@pytest.mark.parametrize("reset, label", [(0.1, "fast"), (0.1001, "slow")])
def test_constraint_just_past_its_limit_bars_the_point(reset, label):
    chosen, _ = sweep.pick([point("fast", 400.0, 10.0, reset=reset), point("slow", 440.0, 10.0)], 0.01)
    assert chosen["label"] == label


def test_nothing_to_pick_raises():
    with pytest.raises(sweep.SweepError):
        sweep.pick([point("broken", 400.0, 10.0, status="failed: refused")], 0.01)


# NEIGHBOURS

def test_neighbours_are_the_nearest_points_either_side_on_each_axis():
    committed = {cell: (ROOT / "cells" / cell / f"{cell}.spice").read_text() for cell in sweep.REGISTERS}
    points = sweep.grid_points(GRID, committed)
    assert len(points) == 109
    chosen = next(point for point in points if point["label"] == "gate0.42r1_master0.74r1.5_s2.96r1.5")
    found = {(name, step): item["label"] for name, step, item in sweep.neighbours(points, chosen, GRID)}
    assert found == {
        ("gate.nmos", 1): "gate0.74r1_master0.74r1.5_s2.96r1.5",
        ("gate.pmos_ratio", 1): "gate0.42r1.5_master0.74r1.5_s2.96r1.5",
        ("master.nmos", -1): "gate0.42r1_master0.42r1.5_s2.96r1.5",
        ("master.nmos", 1): "gate0.42r1_master1.12r1.5_s2.96r1.5",
        ("s.nmos", -1): "gate0.42r1_master0.74r1.5_s2.22r1.5",
        ("s.nmos", 1): "gate0.42r1_master0.74r1.5_s4.44r1.5",  # from the second block
    }
    near = sweep.neighbours(points, chosen, GRID)
    assert sweep.edges(near, GRID) == [("gate.nmos", "lower"), ("gate.pmos_ratio", "lower")]


# SCHEMATICS

def test_s_inverter_takes_two_fingers_above_one_row():
    widths = sweep.axis_widths(GRID, {"gate.nmos": 0.42, "gate.pmos_ratio": 1.5, "master.nmos": 0.42,
                                      "master.pmos_ratio": 1.5, "s.nmos": 2.22, "s.pmos_ratio": 1.5})
    assert widths["s"] == (2.22, 2, 3.33, 2)
    assert widths["gate"] == (0.42, 1, 0.63, 1)


def test_missing_device_raises():
    with pytest.raises(sweep.SweepError):
        sweep.resize("XTM_P m1 cp dn VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n", "XTM_N", "sg13_lv_nmos", 0.74, 1)


def test_device_of_the_other_type_raises():
    with pytest.raises(sweep.SweepError):
        sweep.resize("XTM_N m1 cn dn VSS sg13_lv_pmos w=0.74u l=0.13u ng=1\n", "XTM_N", "sg13_lv_nmos", 0.74, 1)


# GRID FILE

def test_study_grid_file_reads():
    grid = sweep.load_grid((ROOT / "study" / "register_core" / "sweep.toml").read_text())
    assert sweep.spec_rows(grid["objective"]["constraints"])


@pytest.mark.parametrize("old, new", [
    ("[objective]", "[objective"),  # not TOML
    ('figure = "sf_dfrbp_4_cmos_td_ps"\n', ""),  # no objective figure
    ("[0.42, 0.74, 1.12], pmos_ratio = [1.0, 1.5, 2.0]", "[0.42, 0.74], pmos_ratio = [1.0, 1.5, 2.0]"),  # two widths
    ("nmos = [0.74, 1.48", "nmos = [0.41, 1.48"),  # under the least width
    ("master = {nmos = [0.42, 0.74, 1.12]", "master = {nmos = [0.74, 0.42, 1.12]"),  # not rising
    ("flat = 0.01", "flat = 1"),  # not a fraction
    ("jobs = 5", "jobs = 6"),  # more than five points at once
    ('load = "1p"', 'load = "2p"'),  # not a load of the bench
    ('devices = ["XIM"]', 'devices = ["XTM"]'),  # a stage on two axes
    ("[run]", "[run]\nseed = 1"),  # unknown key
    ("s = {nmos = [4.44]", "s = {nmos = [3.70]"),  # fingers off the 5 nm grid
    ("s = {nmos = [4.44], pmos_ratio = [1.5]}", ""),  # a block without an axis
    ('s = {nmos = [4.44], pmos_ratio = [1.5]}', 's = {nmos = [4.44], pmos_ratio = [1.5], ng = 3}'),
])
def test_garbled_grid_file_raises(old, new):
    assert old in GRID_TEXT
    with pytest.raises(sweep.SweepError):
        sweep.load_grid(GRID_TEXT.replace(old, new, 1))


def test_post_log_without_figures_fails_the_run(tmp_path):
    log = tmp_path / "spec" / "clk2q" / "tt_cload_1p" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("clk2q: sf_dfrbp_4 does not hold Q at 1 and at 0 through the idle clock cycles\n")
    with pytest.raises(sweep.SweepError, match="idle"):
        sweep.collect(tmp_path, "clk2q", "tt", ["1p"])
    with pytest.raises(sweep.SweepError):
        sweep.collect(tmp_path, "clk2q", "tt", ["0.3p"])
