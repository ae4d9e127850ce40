import csv
import sys

import pytest

import hand

sys.path.insert(0, str(hand.ROOT / "study" / "output_stage"))
import picker  # noqa: E402

RESULTS = hand.ROOT / "study/output_stage/results.csv"
NAND2_RESULTS = hand.ROOT / "study/output_stage/nand2_results.csv"
LOADS = ["0.3p", "0.5p", "1p"]
TOLERANCE = 0.02


def chosen_row(results=RESULTS):
    try:
        with open(results, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if "chosen" in row["chosen"].split()]
    except OSError as error:
        raise hand.HandError(f"cannot read {results}: {error}") from error
    if len(rows) != 1:
        raise hand.HandError(f"{results} marks {len(rows)} points as chosen, not one")
    return rows[0]


def study_value(row, name):
    try:
        return float(row[name])
    except (KeyError, ValueError) as error:
        raise hand.HandError(f"study results: {name} of the chosen point is {row.get(name)!r}") from error


# The study simulated its own extraction of the chosen schematics. Sign-off's delay bench on the
# committed cells is the second simulation of the same point.

@pytest.mark.parametrize("corner", sorted(hand.CORNERS))
@pytest.mark.parametrize("load", LOADS)
def test_study_delays_agree_with_sign_off(corner, load):
    row = chosen_row()
    post, _ = hand.printed(hand.run_folder("delay", f"{corner}_cload_{load}"))
    tag = f"{corner}_{load}"
    for study_name, bench_name in ((f"td_ps_{tag}", "sf_inv_4_td_ps"), (f"twin_td_ps_{tag}", "sf_inv_4_cmos_td_ps")):
        hand.within(study_value(row, study_name), hand.value(post, bench_name), TOLERANCE,
                    f"{bench_name} at {tag}, study against sign-off")
    speedup = study_value(row, f"speedup_{tag}")
    assert abs(speedup - hand.value(post, "inv_speedup_pct")) <= 2.0, f"speed-up at {tag}"


@pytest.mark.parametrize("corner", sorted(hand.CORNERS))
@pytest.mark.parametrize("load", LOADS)
def test_nand2_study_delays_agree_with_sign_off(corner, load):
    row = chosen_row(NAND2_RESULTS)
    post, _ = hand.printed(hand.run_folder("delay", f"{corner}_cload_{load}"))
    tag = f"{corner}_{load}"
    for pin in ("a", "b"):
        for study_name, bench_name in ((f"td_{pin}_ps_{tag}", f"sf_nand2_4_{pin}_td_ps"),
                                       (f"twin_td_{pin}_ps_{tag}", f"sf_nand2_4_cmos_{pin}_td_ps")):
            hand.within(study_value(row, study_name), hand.value(post, bench_name), TOLERANCE,
                        f"{bench_name} at {tag}, study against sign-off")
    speedup = study_value(row, f"speedup_{tag}")
    assert abs(speedup - hand.value(post, "nand2_speedup_pct")) <= 2.0, f"NAND2 speed-up at {tag}"


# The chosen point's gain over its control, worked out again from the delays of both rows. The
# table prints delays to four digits, so the gain that the study recorded agrees to about 0.01.

@pytest.mark.parametrize("results, columns, names", [
    (RESULTS, ("td_ps",), ("sf_inv_4_td_ps",)),
    (NAND2_RESULTS, ("td_a_ps", "td_b_ps"), ("sf_nand2_4_a_td_ps", "sf_nand2_4_b_td_ps")),
], ids=["sf_inv_4", "sf_nand2_4"])
def test_gain_over_control_of_the_chosen_point(results, columns, names):
    row = chosen_row(results)
    with open(results, newline="") as handle:
        controls = [other for other in csv.DictReader(handle) if other["label"] == f"control_of_{row['label']}"]
    if len(controls) != 1:
        raise hand.HandError(f"{results} has {len(controls)} control rows for {row['label']}")

    point_figures, control_figures, gains = {}, {}, []
    for corner in sorted(hand.CORNERS):
        for load in LOADS:
            where = f"delay/{corner}_cload_{load}"
            for column, name in zip(columns, names):
                point, control = (study_value(one, f"{column}_{corner}_{load}") for one in (row, controls[0]))
                point_figures.setdefault(where, {})[name] = point
                control_figures.setdefault(where, {})[name] = control
                gains.append(100 * (control - point) / control)

    _, gain = picker.gain_over_control(point_figures, control_figures, sorted(hand.CORNERS), LOADS, names)
    assert gain == pytest.approx(min(gains), rel=1e-9)
    assert abs(gain - study_value(row, "control_gain_pct")) <= 0.02, f"recorded gain of {row['label']}"
