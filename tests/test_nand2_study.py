import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "output_stage"))
import nand2  # noqa: E402
import picker  # noqa: E402

LIMITS = {"nmos_max": 4.40, "pmos_max": 5.00, "min": 0.30, "target": 1.0, "output": 0.0,
          "two_contacts": 0.66}  # [finger] of nand2.toml
SIZES = {"mpu": 4.0, "mpp": 8.0, "mpd_share": 0.5, "pre_n_to_p": 1.0, "h_scale": 0.25}
MODEL = {"c0": 1.0, "cn": 2.0, "cp": 2.25}  # fF and fF/um
EXTRA = 0.25  # fF


# SERIES MPD WIDTH

# The goal is solved from mpd = mpd_share * (goal - c0 - extra) / cn. The model, share and extra are
# exact in binary, so the series MPD lands on 4.40 exactly and not a rounding step above it.
def goal_for(mpd):
    return mpd * MODEL["cn"] / SIZES["mpd_share"] + MODEL["c0"] + EXTRA


def series_mpd(goal):
    return SIZES["mpd_share"] * (goal - MODEL["c0"] - EXTRA) / MODEL["cn"]


def device_line(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} is drawn {len(lines)} times"
    return lines[0]


def test_goals_put_the_series_mpd_on_and_past_the_row():
    assert series_mpd(goal_for(4.40)) == 4.40
    assert series_mpd(goal_for(4.41)) == 4.41


def test_series_mpd_at_the_nmos_row_is_drawn_in_one_finger():
    text = nand2.ncmos(SIZES, MODEL, goal_for(4.40), EXTRA, LIMITS)
    for name in ("XMPDA", "XMPDB"):
        assert device_line(text, name)[6:] == ["w=4.40u", "l=0.13u", "ng=1"]


def test_series_mpd_past_the_nmos_row_is_refused():
    with pytest.raises(picker.PointError, match="series MPD gets 4.41 um"):
        nand2.ncmos(SIZES, MODEL, goal_for(4.41), EXTRA, LIMITS)


# RESULT ROW MARKS

def point(label):
    return {"label": label, "status": "ok", "sizes": {}, "figures": {}}


@pytest.mark.parametrize("index", [0, 1])
def test_only_the_chosen_point_is_marked(index):
    points = [point("tail_a"), point("tail_b")]
    twin = point("twin_p3.36")
    chosen = points[index]
    marks = {}
    for each in points + [twin]:
        kind = "twin" if each is twin else "grid"
        row = nand2.result_row(kind, each, chosen, twin, ["tt"], ["1p"], [])
        marks[each["label"]] = row[5]  # after label, kind, topology, sizes and status
    assert marks == {chosen["label"]: "chosen", points[1 - index]["label"]: "", "twin_p3.36": "twin"}


# TWIN FINGER COUNTS

@pytest.mark.parametrize("pair, stack", [(1, 1), (1, 2), (2, 1)])
def test_twin_draws_every_finger_count_the_generator_allows(pair, stack):
    text = nand2.twin(3.76, 3.60, LIMITS, pair, stack)
    assert device_line(text, "XMPPB")[-1] == f"ng={pair}"
    assert device_line(text, "XMPDA")[-1] == f"ng={stack}"


def test_twin_pair_in_two_fingers_over_a_two_finger_stack_is_refused():
    with pytest.raises(picker.PointError, match="in line"):
        nand2.twin(3.76, 3.60, LIMITS, 2, 2)
