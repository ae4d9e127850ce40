import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "register_core"))
import stage  # noqa: E402
from sweep import SweepError  # noqa: E402

GRID = (ROOT / "study" / "register_core" / "stage.toml").read_text()
NCMOS = (ROOT / "cells" / "sf_dfrbp_4" / "sf_dfrbp_4.spice").read_text()
TWIN = (ROOT / "cells" / "sf_dfrbp_4_cmos" / "sf_dfrbp_4_cmos.spice").read_text()


def point(label, mpp, mpd, delay, status="ok"):
    return {"label": label, "widths": (mpp, 5, mpd, 4), "delay": delay, "status": status}


# PICKER

@pytest.mark.parametrize("order", [1, -1])
def test_least_delay_wins(order):
    points = [point("small", 16.2, 10.8, 360.0), point("large", 27.0, 18.0, 340.0)][::order]
    chosen, optimum = stage.pick_twin(points, 0.01)
    assert chosen["label"] == "large"
    assert len(optimum) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_flat_optimum_takes_the_smaller_stage(order):
    points = [point("small", 16.2, 10.8, 342.0), point("large", 27.0, 18.0, 340.0)][::order]
    chosen, optimum = stage.pick_twin(points, 0.01)
    assert chosen["label"] == "small"
    assert len(optimum) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_just_past_flat_takes_the_faster(order):
    points = [point("small", 16.2, 10.8, 340.0 * 1.0101), point("large", 27.0, 18.0, 340.0)][::order]
    chosen, _ = stage.pick_twin(points, 0.01)
    assert chosen["label"] == "large"


@pytest.mark.parametrize("failure", ["failed: sfcells draw exited 1", "failed: signoff extract exited 1",
                                     "failed: clk2q refused by the post script"])
def test_failed_point_is_never_picked(failure):
    points = [point("broken", 16.2, 10.8, 300.0, failure), point("good", 27.0, 18.0, 340.0)]
    chosen, optimum = stage.pick_twin(points, 0.01)
    assert chosen["label"] == "good"
    assert [item["label"] for item in optimum] == ["good"]


def test_point_without_delay_is_never_picked():
    points = [point("empty", 16.2, 10.8, None), point("good", 27.0, 18.0, 340.0)]
    assert stage.pick_twin(points, 0.01)[0]["label"] == "good"


def test_no_point_ran_raises():
    with pytest.raises(SweepError):
        stage.pick_twin([point("broken", 16.2, 10.8, 300.0, "failed: draw")], 0.01)


# CHARGE MATCH

@pytest.mark.parametrize("ratio, inside", [(0.9499, False), (0.9501, True), (1.0499, True), (1.0501, False)])
def test_charge_match_limits(ratio, inside):
    assert stage.charge_match(100.0 * ratio, 100.0, 0.95, 1.05) is inside


@pytest.mark.parametrize("bad", [0.0, -3.0, float("nan"), None, True])
def test_charge_match_refuses_a_bad_charge(bad):
    with pytest.raises(SweepError):
        stage.charge_match(bad, 100.0, 0.95, 1.05)
    with pytest.raises(SweepError):
        stage.charge_match(100.0, bad, 0.95, 1.05)


@pytest.mark.parametrize("order", [1, -1])
def test_factor_nearest_one(order):
    rows = [{"factor": 1.2, "ncmos_ff": 96.0, "status": "ok"}, {"factor": 1.3, "ncmos_ff": 102.0, "status": "ok"},
            {"factor": 1.4, "ncmos_ff": 108.0, "status": "ok"}][::order]
    assert stage.pick_factor(rows, 100.0, 0.95, 1.05)["factor"] == 1.3


def test_failed_factor_is_never_matched():
    rows = [{"factor": 1.3, "ncmos_ff": 100.0, "status": "failed: ngspice"},
            {"factor": 1.4, "ncmos_ff": 104.0, "status": "ok"}]
    assert stage.pick_factor(rows, 100.0, 0.95, 1.05)["factor"] == 1.4


def test_no_factor_in_range():
    rows = [{"factor": 1.0, "ncmos_ff": 90.0, "status": "ok"}, {"factor": 1.5, "ncmos_ff": 110.0, "status": "ok"}]
    assert stage.pick_factor(rows, 100.0, 0.95, 1.05) is None


# PIN CHARGE

def measures(rise, fall, levels=((0.0, 1.2), (1.2, 0.0))):
    return {"qs_rise_xdfrbpcmos": rise, "v0s_rise_xdfrbpcmos": levels[0][0], "v1s_rise_xdfrbpcmos": levels[0][1],
            "qs_fall_xdfrbpcmos": fall, "v0s_fall_xdfrbpcmos": levels[1][0], "v1s_fall_xdfrbpcmos": levels[1][1]}


def test_pin_charge_is_half_the_difference():
    grid = stage.load_grid(GRID)
    found = stage.pin_charges(measures(60e-15, -54e-15), grid, "xdfrbpcmos", ["S"], 1.2)
    assert found["S"] == pytest.approx(47.5)


def test_pin_that_does_not_swing_fails():
    grid = stage.load_grid(GRID)
    with pytest.raises(SweepError):
        stage.pin_charges(measures(60e-15, -54e-15, ((0.0, 1.0), (1.2, 0.0))), grid, "xdfrbpcmos", ["S"], 1.2)


def test_missing_measure_fails():
    grid = stage.load_grid(GRID)
    values = measures(60e-15, -54e-15)
    del values["qs_fall_xdfrbpcmos"]
    with pytest.raises(SweepError):
        stage.pin_charges(values, grid, "xdfrbpcmos", ["S"], 1.2)


# SCHEMATICS

def test_split_moves_every_stage_gate():
    text, found = stage.split(NCMOS, ["S", "m2", "cp"])
    assert found == {"S": 2, "m2": 2, "cp": 2}
    assert "vsplit_m2 m2 m2_stage 0" in text
    assert "XSS_N S sb VSS VSS" in text
    assert "XMPD Q S_stage VSS VSS" in text


def test_split_of_an_unloaded_pin_fails():
    with pytest.raises(SweepError):
        stage.split(TWIN, ["S", "m2"])


def test_split_refuses_a_stage_drain_on_a_pin():
    with pytest.raises(SweepError):
        stage.split(TWIN.replace("XMPD Q S VSS", "XMPD S S VSS"), ["S"])


def test_present_stage_fingers():
    grid = stage.load_grid(GRID)
    assert stage.twin_widths(grid, 14.4, 1.5) == (21.6, 5, 14.4, 4)
    assert stage.twin_widths(grid, 18.0, 1.8) == (32.41, 7, 18.0, 5)


def test_stage_rewrite_reads_back():
    widths = (10.395, 3, 15.56, 4)
    text = stage.with_stage(NCMOS, widths)
    assert stage.device_size(text, "XMPP") == (10.395, 3)
    assert stage.device_size(text, "XMPD") == (15.56, 4)
    assert stage.device_size(text, "XMPU") == stage.device_size(NCMOS, "XMPU")


# GRID FILE

@pytest.mark.parametrize("old, new", [
    ("flat = 0.01", "flat = 0.2"),
    ("jobs = 4", "jobs = 5"),
    ("xmpd = [10.8, 14.4, 18.0]", "xmpd = [14.4, 10.8, 18.0]"),
    ("pmos_ratio = [1.2, 1.5, 1.8]", "pmos_ratio = []"),
    ("low = 0.95", "low = 1.01"),
    ("fall = [4.5, 14.5]", "fall = [14.5, 4.5]"),
    ("[charge.pins.S]", "[charge.pins.Q]"),
    ('load = "1p"\nflat', 'load = "2p"\nflat'),
    ("nmos_max = 4.40", "nmos_max = 0"),
    ("[run]", "[run]\nwidth = 3"),
    ("[twin]", "[twin"),
])
def test_garbled_grid_fails(old, new):
    assert old in GRID
    with pytest.raises(SweepError):
        stage.load_grid(GRID.replace(old, new, 1))


def test_committed_grid_loads():
    grid = stage.load_grid(GRID)
    assert len(grid["twin"]["xmpd"]) * len(grid["twin"]["pmos_ratio"]) == 9
