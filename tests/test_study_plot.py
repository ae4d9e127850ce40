import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "output_stage"))
import plot  # noqa: E402


def row(label, t90_tt, t90_ss, objective, topology="tail", kind="grid", status="ok", chosen=""):
    return {"label": label, "kind": kind, "status": status, "topology": topology, "chosen": chosen,
            "objective_pct": str(objective), "t90_ratio_tt_1p": str(t90_tt), "t90_ratio_ss_1p": str(t90_ss)}


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_worst_t90_is_the_larger_in_either_order(first, second):
    assert plot.points([row("a", first, second, 10)])[0][1] == 1.1


def test_frontier_keeps_only_points_that_nothing_beats():
    found = plot.points([row("a", 0.5, 0.5, 10), row("b", 0.6, 0.6, 8), row("c", 0.7, 0.7, 20)])
    assert plot.frontier(found) == [(0.5, 10.0), (0.7, 20.0)]
    assert plot.frontier(list(reversed(found))) == [(0.5, 10.0), (0.7, 20.0)]


def test_points_that_did_not_run_are_left_out_and_none_fails():
    rows = [row("a", 0.5, 0.5, 10, status="failed: signoff extract failed"), row("t", 1, 1, 0, kind="twin")]
    with pytest.raises(plot.PlotError):
        plot.points(rows)


@pytest.mark.parametrize("garbled", ["", "nan", "x"])
def test_a_garbled_figure_fails(garbled):
    bad = row("a", 0.5, 0.5, 10)
    bad["t90_ratio_ss_1p"] = garbled
    with pytest.raises(plot.PlotError):
        plot.points([bad])


def test_the_chosen_point_is_drawn_larger():
    text = plot.svg(plot.points([row("a", 0.5, 0.6, 10, chosen="chosen"), row("b", 0.7, 0.7, 5)]), "test")
    assert text.count('r="6"') == 1 and text.count('r="3"') == 1
