import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "output_stage"))
import picker  # noqa: E402

CORNERS = ["tt", "ss"]
LOADS = ["0.3p", "1p"]
SPEEDUP = {"name": "speed", "figure": "delay.inv_speedup_pct", "min": 5, "at": {"cload": LOADS}}
T90 = {"name": "t90", "figure": "delay.inv_t90_ratio", "max": 1.25, "at": {"cload": LOADS}}
CIN = {"name": "cin", "figure": "delay.inv_cin_ratio", "min": 0.95, "max": 1.05, "at": {"cload": ["1p"]}}
RING = {"name": "ring", "figure": "ring.speedup_pct", "min": 0}
CONSTRAINTS = [T90, CIN, RING]


def figures(speedup=None, t90=1.0, cin=1.0, ring=5.0, td=100.0):
    """Figures of one point, with every value the same unless a dict gives it per run."""
    found = {}
    for corner in CORNERS:
        for load in LOADS:
            where = f"delay/{corner}_cload_{load}"
            pick = lambda value: value[where] if isinstance(value, dict) else value  # noqa: E731
            found[where] = {
                "inv_speedup_pct": pick(speedup if speedup is not None else 10.0),
                "inv_t90_ratio": pick(t90),
                "inv_cin_ratio": pick(cin),
                "sf_inv_4_td_ps": pick(td),
            }
        found[f"ring/{corner}"] = {"speedup_pct": ring}
    return found


def evaluate(found):
    return picker.evaluate(found, [SPEEDUP], CONSTRAINTS, CORNERS)


def point(label, found):
    result = {"label": label, "status": "ok", "figures": found}
    result.update(evaluate(found))
    return result


# WORST LOAD AND CORNER

@pytest.mark.parametrize("low, high", [("delay/tt_cload_0.3p", "delay/ss_cload_1p"),
                                       ("delay/ss_cload_1p", "delay/tt_cload_0.3p")])
def test_objective_is_the_worst_load_and_corner_in_either_order(low, high):
    result = evaluate(figures(speedup=every_run({low: 3.0, high: 30.0}, 10.0)))
    assert result["objective"] == (low, 3.0)


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_constraint_value_is_kept_in_either_order(first, second):
    t90 = {"delay/tt_cload_0.3p": first, "delay/ss_cload_1p": second}
    result = evaluate(figures(t90=every_run(t90, 1.0)))
    assert result["worst"]["t90"][1] == 1.3
    assert [name for name, _, _ in result["missed"]] == ["t90"]


def every_run(values, rest):
    return {f"delay/{corner}_cload_{load}": values.get(f"delay/{corner}_cload_{load}", rest)
            for corner in CORNERS for load in LOADS}


# JUST PAST EACH LIMIT

@pytest.mark.parametrize("change, name", [
    ({"t90": 1.2501}, "t90"),
    ({"cin": 0.9499}, "cin"),
    ({"cin": 1.0501}, "cin"),
    ({"ring": -0.001}, "ring"),
])
def test_a_point_just_past_a_constraint_is_refused(change, name):
    missed = evaluate(figures(**change))["missed"]
    assert missed and {row for row, _, _ in missed} == {name}


@pytest.mark.parametrize("change", [{"t90": 1.25}, {"cin": 0.95}, {"cin": 1.05}, {"ring": 0.0}])
def test_a_point_on_the_limit_passes(change):
    assert evaluate(figures(**change))["missed"] == []


def test_a_feasible_point_beats_a_faster_one_that_misses():
    fast = point("fast", figures(speedup=40.0, t90=1.26))
    slow = point("slow", figures(speedup=12.0))
    chosen, _ = picker.pick([fast, slow], lambda p: ("delay/tt_cload_1p", 5.0))
    assert chosen["label"] == "slow"


@pytest.mark.parametrize("order", [0, 1])
def test_the_better_objective_wins_in_either_order(order):
    points = [point("a", figures(speedup=12.0)), point("b", figures(speedup=14.0))]
    if order:
        points.reverse()
    chosen, _ = picker.pick(points, lambda p: ("delay/tt_cload_1p", 5.0))
    assert chosen["label"] == "b"


# CONTROL

@pytest.mark.parametrize("slow_where", ["delay/tt_cload_0.3p", "delay/ss_cload_1p"])
def test_gain_over_control_is_the_worst_run(slow_where):
    control = figures(td=every_run({slow_where: 99.0}, 101.0))
    where, gain = picker.gain_over_control(figures(td=100.0), control, CORNERS, LOADS)
    assert where == slow_where and gain < 0


# Average delays in ps of the point and its control, whose gains are 10, 25, 5.263 and 18.18 percent.
GAIN_TABLE = {
    "delay/tt_cload_0.3p": (90.0, 100.0),
    "delay/tt_cload_1p": (90.0, 120.0),
    "delay/ss_cload_0.3p": (90.0, 95.0),
    "delay/ss_cload_1p": (90.0, 110.0),
}


def test_gain_over_control_from_a_table():
    point = figures(td={where: pair[0] for where, pair in GAIN_TABLE.items()})
    control = figures(td={where: pair[1] for where, pair in GAIN_TABLE.items()})
    where, gain = picker.gain_over_control(point, control, CORNERS, LOADS)
    assert where == "delay/ss_cload_0.3p"
    assert gain == pytest.approx(100 * 5 / 95)


def test_gain_over_control_is_measured_against_the_control():
    # 90 ps against 100 ps is 10 percent of the control's delay, not 11.1 of the point's.
    _, gain = picker.gain_over_control(figures(td=90.0), figures(td=100.0), CORNERS, LOADS)
    assert gain == pytest.approx(10.0)
    _, loss = picker.gain_over_control(figures(td=100.0), figures(td=90.0), CORNERS, LOADS)
    assert loss == pytest.approx(-100 * 10 / 90)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_gain_over_control_takes_the_worse_input_in_either_order(slow):
    names = ("nand_a_td_ps", "nand_b_td_ps")
    point, control = figures(), figures()
    for where in point:
        if where.startswith("delay/"):
            point[where].update({"nand_a_td_ps": 90.0, "nand_b_td_ps": 90.0})
            control[where].update({"nand_a_td_ps": 100.0, "nand_b_td_ps": 100.0})
    control["delay/ss_cload_1p"][f"nand_{slow}_td_ps"] = 92.0
    where, gain = picker.gain_over_control(point, control, CORNERS, LOADS, names)
    assert where == f"delay/ss_cload_1p nand_{slow}_td_ps"
    assert gain == pytest.approx(100 * 2 / 92)


def test_gain_over_control_without_one_input_fails():
    names = ("nand_a_td_ps", "nand_b_td_ps")
    point = figures()
    for where in point:
        if where.startswith("delay/"):
            point[where]["nand_a_td_ps"] = 90.0
    with pytest.raises(picker.PointError, match="nand_b_td_ps"):
        picker.gain_over_control(point, point, CORNERS, LOADS, names)


def test_a_point_no_faster_than_its_control_is_passed_over():
    best = point("best", figures(speedup=20.0))
    next_best = point("next", figures(speedup=15.0))
    gains = {"best": ("delay/ss_cload_0.3p", -0.5), "next": ("delay/tt_cload_1p", 3.0)}
    chosen, notes = picker.pick([best, next_best], lambda p: gains[p["label"]])
    assert chosen["label"] == "next"
    assert notes[0][0] == "best"


def test_a_missing_control_counts_as_a_miss():
    def control(p):
        if p["label"] == "best":
            raise picker.PointError("its control was not run")
        return ("delay/tt_cload_1p", 2.0)

    chosen, notes = picker.pick([point("best", figures(speedup=20.0)), point("next", figures(speedup=15.0))], control)
    assert chosen["label"] == "next"
    assert notes == [("best", "its control was not run")]


def test_a_lone_point_without_control_is_chosen_with_the_miss_noted():
    def no_control(p):
        raise picker.PointError("its control was not run")

    chosen, notes = picker.pick([point("only", figures())], no_control)
    assert chosen["label"] == "only" and notes == [("only", "its control was not run")]


# MISSING AND GARBLED RESULTS

def test_a_missing_run_fails_the_point():
    found = figures()
    del found["delay/ss_cload_1p"]
    with pytest.raises(picker.PointError, match="no run delay/ss_cload_1p"):
        evaluate(found)


def test_a_missing_figure_fails_the_point():
    found = figures()
    del found["ring/ss"]["speedup_pct"]
    with pytest.raises(picker.PointError, match="printed no speedup_pct"):
        evaluate(found)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "1.0", None])
def test_a_garbled_value_fails_the_point(garbled):
    found = figures()
    found["delay/tt_cload_0.3p"]["inv_t90_ratio"] = garbled
    with pytest.raises(picker.PointError):
        evaluate(found)


def test_a_point_that_did_not_run_is_never_chosen_nor_a_zero():
    broken = {"label": "broken", "status": "failed: signoff extract failed", "figures": {}}
    assert picker.rank([broken]) == []
    with pytest.raises(picker.PointError):
        picker.pick([broken], lambda p: ("x", 1.0))


def test_a_control_without_delays_fails():
    with pytest.raises(picker.PointError):
        picker.gain_over_control(figures(), {}, CORNERS, LOADS)
    control = figures()
    control["delay/tt_cload_1p"]["sf_inv_4_td_ps"] = math.nan
    with pytest.raises(picker.PointError):
        picker.gain_over_control(figures(), control, CORNERS, LOADS)


def test_an_unknown_row_name_fails():
    with pytest.raises(picker.PointError, match="no specification row nokit_row"):
        picker.rows_by_name([SPEEDUP], ["speed", "nokit_row"])
