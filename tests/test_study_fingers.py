import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study" / "output_stage"))
import picker  # noqa: E402
import run  # noqa: E402
from study.fingers import fingers  # noqa: E402

LIMITS = {"nmos_max": 4.40, "pmos_max": 5.00, "min": 0.30, "target": 1.0, "output": 0.0, "two_contacts": 0.66}


# FINGER COUNT OF AN OUTPUT DEVICE

@pytest.mark.parametrize("total, count, drawn", [
    (4.40, 1, (4.40, 1)),  # one finger on the NMOS row
    (4.40, 2, (4.40, 2)),
    (1.32, 2, (1.32, 2)),  # two fingers of 0.66 um, two contacts each
    (8.00, 2, (8.00, 2)),
    (12.00, 3, (12.00, 3)),  # three fingers are the fewest that hold 12 um
])
def test_output_counts_that_the_rows_allow(total, count, drawn):
    assert fingers(total, LIMITS["nmos_max"], LIMITS["min"], 0.0, count, LIMITS["two_contacts"]) == drawn


@pytest.mark.parametrize("total, count, why", [
    (4.41, 1, "2 fingers"),  # just past one NMOS finger
    (3.60, 3, "1 or 2 fingers"),  # three fingers where one fits
    (12.00, 4, "3 fingers"),  # more than the fewest past two
    (1.30, 2, "two contacts"),  # two fingers of 0.65 um
])
def test_output_counts_past_the_rows_are_refused(total, count, why):
    with pytest.raises(ValueError, match=why):
        fingers(total, LIMITS["nmos_max"], LIMITS["min"], 0.0, count, LIMITS["two_contacts"])


def test_without_a_count_the_fewest_fingers_are_drawn():
    assert fingers(4.40, 4.40, 0.30, 0.0) == (4.40, 1)
    assert fingers(4.41, 4.40, 0.30, 0.0) == (4.42, 2)


def test_a_refused_count_fails_the_point_with_the_device_named():
    with pytest.raises(picker.PointError, match="XMPP"):
        run.device("XMPP", "Y", "A", "VDD", "VDD", run.PMOS, 5.04, LIMITS, 0.0, 1)


def test_twin_takes_each_count_in_order():
    text = run.twin(4.48, 2.88, LIMITS, (1, 2))
    assert "XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1" in text
    assert "XMPD Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=2" in text
    text = run.twin(4.48, 2.88, LIMITS, (2, 1))
    assert "w=4.48u l=0.13u ng=2" in text and "w=2.88u l=0.13u ng=1" in text


def test_ncmos_point_takes_the_counts_of_its_sizes():
    model = {"c0": 3.7, "cn": 1.8, "cp": 1.35}
    sizes = {"mpu": 4.0, "mpp": 8.0, "mpd_share": 0.6, "pre_n_to_p": 0.5, "h_scale": 0.25, "mpu_ng": 2, "mpd_ng": 2}
    text = run.ncmos("tail", sizes, model, 15.0, 0.7, LIMITS)
    lines = {line.split()[0]: line.split()[-1] for line in text.splitlines()[1:-1]}
    assert (lines["XMPU"], lines["XMPD"], lines["XMPP"]) == ("ng=2", "ng=2", "ng=2")
    sizes.update(mpu_ng=1, mpd_ng=1)
    lines = {line.split()[0]: line.split()[-1] for line in run.ncmos("tail", sizes, model, 15.0, 0.7, LIMITS).splitlines()[1:-1]}
    assert (lines["XMPU"], lines["XMPD"]) == ("ng=1", "ng=1")


# POINTS WITH THE SAME INPUTS

def test_points_with_the_same_inputs_run_once(monkeypatch):
    calls = []

    def simulate(point, corners, loads):
        calls.append(point["label"])
        return {"status": "ok", "figures": {"run": point["label"]}}

    monkeypatch.setattr(run, "simulate", simulate)
    points = [{"label": "a", "inputs": "same"}, {"label": "b", "inputs": "same"}, {"label": "c", "inputs": "other"}]
    run.simulate_all(points, ["tt"], ["1p"], 2)
    assert sorted(calls) == ["b", "c"]
    assert points[0]["figures"] == points[1]["figures"] and points[0]["status"] == "ok"


# CONTROLS OF A BLOCK

def delays(td):
    return {"delay/tt_cload_1p": {"sf_inv_4_td_ps": td}}


@pytest.mark.parametrize("flagged", [True, False])
def test_a_block_that_asks_for_controls_runs_them_past_the_best_candidates(monkeypatch, flagged):
    def simulate_all(points, corners, loads, jobs):
        for point in points:
            point["status"] = "ok"
            point["figures"] = delays(200.0)
        return points

    monkeypatch.setattr(run, "simulate_all", simulate_all)
    best = {"label": "best", "status": "ok", "candidate": True, "missed": [], "objective": ("w", 20.0),
            "ncmos": "XMPU VDD G Y VSS\nXMPD Y A VSS VSS\n", "sizes": {}, "figures": delays(100.0)}
    other = dict(best, label="other", objective=("w", 10.0), control=flagged, figures=delays(150.0))

    def make(label, topology, text, twin_text, benches, sizes):
        return {"label": label, "ncmos": text}

    chosen, controls = run.controls_and_pick([other, best], "twin", ["tt"], ["1p"], 1, 1, make)
    assert chosen is best
    assert sorted(controls) == (["best", "other"] if flagged else ["best"])


# RESULT TABLE

@pytest.mark.parametrize("kind, cin", [("twin", "14.9"), ("calibration", "14.9"), ("grid", "15.1")])
def test_each_row_prints_the_input_capacitance_of_its_own_cell(kind, cin):
    figures = {"delay/tt_cload_1p": {"sf_inv_4_cin_ff": 15.1, "sf_inv_4_cmos_cin_ff": 14.9}}
    point = {"label": "p", "status": "ok", "sizes": {}, "figures": figures}
    columns = ["cin_ff_tt"]
    row = run.result_row(kind, point, None, None, None, ["tt"], [], columns)
    assert row[-2] == cin
