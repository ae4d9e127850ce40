import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "examples" / "padring" / "run.py"
CLEAN = (ROOT / "tests" / "cases" / "padring_clean.log").read_text()

loader = importlib.util.spec_from_file_location("padring_run", RUNNER)
padring = importlib.util.module_from_spec(loader)
loader.loader.exec_module(padring)


def problems(log=CLEAN, drc="", vias=None):
    return padring.log_problems(log, drc, vias)


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# LOG

def test_clean_run_passes():
    assert problems() == []


def test_one_violation_left_fails():
    log = replace_once(CLEAN, "[INFO DRT-0180] Post processing.",
                       "[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0180] Post processing.")
    assert problems(log) == ["detailed routing ended with 1 violations"]


def test_the_last_violation_count_decides():
    counts = [line for line in CLEAN.splitlines() if line.startswith("[INFO DRT-0199]")]
    assert counts[0] == "[INFO DRT-0199]   Number of violations = 18."
    assert counts[-1] == "[INFO DRT-0199]   Number of violations = 0."
    assert problems() == []
    swapped = CLEAN.replace(counts[0], "@").replace(counts[-1], counts[0]).replace("@", counts[-1])
    assert problems(swapped) == ["detailed routing ended with 18 violations"]


def test_garbled_or_missing_violation_count_fails():
    last = "[INFO DRT-0199]   Number of violations = 0."
    assert problems(replace_once(CLEAN, last, "[INFO DRT-0199]   Number of violations = none.")) == [
        "unreadable violation count 'none'"]
    stripped = "\n".join(line for line in CLEAN.splitlines() if not line.startswith("[INFO DRT-0199]"))
    assert problems(stripped) == ["detailed routing printed no violation count"]


def test_one_polygon_warning_fails():
    log = CLEAN.replace("[INFO DRT-0165] Start pin access.",
                        "[INFO DRT-0165] Start pin access.\n[WARNING DRT-6000] Macro pin has more than 1 polygon")
    assert problems(log) == ["[WARNING DRT-6000] Macro pin has more than 1 polygon"]


def test_power_grid_warning_fails():
    warning = '[WARNING PDN-0232] The grid "bands_ns - cell_s0" (Instance) does not contain any shapes or vias.'
    log = CLEAN.replace("[INFO PDN-0001] Inserting grid: core", "[INFO PDN-0001] Inserting grid: core\n" + warning)
    assert problems(log) == [warning]


def test_unplaced_power_vias_fail():
    assert problems(vias="violation type: Obstructed - bands_ns - cell_s3 - Metal3 -> TopMetal1\n") == [
        "pdngen reported vias it could not place"]


def test_drc_report_must_exist_and_be_empty():
    assert problems(drc=None) == ["detailed routing wrote no DRC report"]
    assert problems(drc="violation type: Short\n") == ["the DRC report of detailed routing is not empty"]


def test_pin_without_access_fails():
    log = replace_once(CLEAN, "#macroNoAp             = 0", "#macroNoAp             = 1")
    assert problems(log) == ["pins without access: macroNoAp = 1"]
    log = replace_once(CLEAN, "#stdCellPinNoAp        = 0\n", "")
    assert problems(log) == ["pin access printed no stdCellPinNoAp"]


def test_a_pad_side_pin_that_misses_fails():
    lines = [line for line in CLEAN.splitlines() if "meets p2c of pad_w2" not in line]
    log = "\n".join(lines + ["Error: padring.tcl, 91 A of cell_w2 misses p2c of pad_w2"])
    assert "8 pad-side pins meet their p2c, not 9" in problems(log)
    assert "Error: padring.tcl, 91 A of cell_w2 misses p2c of pad_w2" in problems(log)


def test_a_band_without_supply_vias_fails():
    fed = "sfcells: cell_e1 takes 1 VDD vias on its band"
    assert problems(replace_once(CLEAN, fed, "")) == ["23 bands take supply vias, not 24"]
    assert problems(replace_once(CLEAN, fed, fed.replace("takes 1", "takes 0"))) == [
        "23 bands take supply vias, not 24"]


def test_stopped_or_empty_run_fails():
    cut = CLEAN[: CLEAN.index("[INFO GRT-0020]")]
    assert f"the run did not reach '{padring.DONE}'" in problems(cut)
    assert f"the run did not reach '{padring.DONE}'" in problems("")
    assert "detailed routing printed no violation count" in problems("")


def test_errors_fail():
    log = CLEAN.replace(padring.DONE, "[ERROR DPL-0033] detailed placement checks failed.\n" + padring.DONE)
    assert problems(log) == ["[ERROR DPL-0033] detailed placement checks failed."]


# TRACKS

def test_pin_width_against_track_pitch():
    assert padring.track_always_on_pin(0.68, 0.20, 0.48)
    assert padring.track_always_on_pin(0.68, 0.20, 0.42)
    assert not padring.track_always_on_pin(0.675, 0.20, 0.48)
    assert not padring.track_always_on_pin(0.68, 0.20, 0.485)


def test_core_side_pins_are_the_ones_on_the_top_edge():
    lef = (ROOT / "lef" / "sf_inv_4.lef").read_text()
    assert padring.core_side_pin_widths(lef) == {"Y": [pytest.approx(3.16)], "A": [pytest.approx(0.68)]}


def test_garbled_track_inputs_fail():
    with pytest.raises(padring.ExampleError):
        padring.flow_metal2_pitch("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n")
    with pytest.raises(padring.ExampleError):
        padring.tech_metal2("LAYER Metal2\n  WIDTH 0.20 ;\nEND Metal2\n")
    with pytest.raises(padring.ExampleError):
        padring.core_side_pin_widths("MACRO x\nEND x\n")


# RUNNER

def test_missing_openroad_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    run = subprocess.run([sys.executable, str(RUNNER), "--results", "build/padring_missing"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "missing tool: openroad" in run.stderr
