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
    assert counts[0] == "[INFO DRT-0199]   Number of violations = 15."
    assert counts[-1] == "[INFO DRT-0199]   Number of violations = 0."
    assert problems() == []
    swapped = CLEAN.replace(counts[0], "@").replace(counts[-1], counts[0]).replace("@", counts[-1])
    assert problems(swapped) == ["detailed routing ended with 15 violations"]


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


# ANTENNAS

# the check of y_w1 on its global route with the abstracts of 50ab6c1, which carry no antenna areas
ONE_VIOLATION = (ROOT / "tests" / "cases" / "antenna_one_violation.rpt").read_text()
CLEAN_REPORTS = {name: "" for name in padring.ANTENNA_CHECKS.values()}


def antenna(log=CLEAN, **reports):
    return padring.antenna_problems(log, dict(CLEAN_REPORTS, **reports))


def test_clean_antenna_checks_pass():
    assert antenna() == []


def test_a_report_with_one_violation_fails():
    assert antenna(**{"antenna.rpt": ONE_VIOLATION}) == ["antenna.rpt: antenna violation on net y_w1"]
    assert antenna(**{"antenna_y_w1.rpt": ONE_VIOLATION}) == ["antenna_y_w1.rpt: antenna violation on net y_w1"]


def test_a_garbled_report_fails():
    garbled = ONE_VIOLATION.replace("      Partial area ratio:    7.28", "      Partial area ratio:    n/a", 1)
    garbled = garbled.replace("Net: y_w1\n", "")
    assert antenna(**{"antenna.rpt": garbled}) == ["antenna.rpt line 9 is unreadable: '      Partial area ratio:    n/a'"]


def test_a_missing_report_fails():
    assert antenna(**{"antenna.rpt": None}) == ["check_antennas wrote no antenna.rpt"]
    assert antenna(**{"antenna_y_w1.rpt": None}) == ["check_antennas wrote no antenna_y_w1.rpt"]


def test_violation_counts_in_the_log_decide_each_check():
    routed = "sfcells: antenna check of the routed block\n[INFO ANT-0002] Found 0 net violations."
    assert antenna(replace_once(CLEAN, routed, routed.replace("Found 0", "Found 1"))) == [
        "antenna.rpt: check_antennas found 1 net violations"]
    assert antenna(replace_once(CLEAN, routed, routed.replace("Found 0", "Found some"))) == [
        "antenna.rpt: unreadable net violation count 'some'"]
    first = "sfcells: antenna check of y_w1 on its global route\n[INFO ANT-0002] Found 0 net violations."
    assert antenna(replace_once(CLEAN, first, first.replace("Found 0", "Found 2"))) == [
        "antenna_y_w1.rpt: check_antennas found 2 net violations"]


def test_a_check_that_did_not_run_fails():
    cut = CLEAN[: CLEAN.index("sfcells: antenna check of the routed block")]
    assert antenna(cut) == ["the run did not reach 'sfcells: antenna check of the routed block'"]
    counts = "\n".join(line for line in CLEAN.splitlines() if "ANT-0002" not in line)
    assert antenna(counts) == ["antenna_y_w1.rpt: check_antennas printed no net violation count",
                               "antenna.rpt: check_antennas printed no net violation count"]


def long_def(metal3_um, metal4_um=0.0, ends="( core_nor B ) ( core_far A ) ( cell_w1 Y )"):
    metal3, metal4 = round(metal3_um * 1000), round(metal4_um * 1000)
    return f"""VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
NETS 2 ;
    - y_s0 ( core_nand A ) ( cell_s0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 0 0 ) ( 5000000 * ) ;
    - y_w1 {ends} + USE SIGNAL
      + ROUTED Metal2 ( 204120 294720 0 ) ( * 295680 )
      NEW Metal3 ( 204120 295680 ) ( {204120 + metal3 // 2} * )
      NEW Metal4 ( {204120 + metal3 // 2} 295680 ) ( * {295680 + metal4} 0 )
      NEW Metal3 ( {204120 + metal3 // 2} {295680 + metal4} ) ( {204120 + metal3 // 2 + metal3 - metal3 // 2} * )
      NEW Metal2 ( 204120 295680 ) Via2_YX
      NEW Metal3 ( 231420 292800 ) RECT ( -575 -100 0 100 )  ;
END NETS
"""


def test_route_lengths_add_up_a_layer():
    lengths = padring.route_lengths(long_def(800.0, 300.0), "y_w1")
    assert lengths == {"Metal2": pytest.approx(0.96), "Metal3": pytest.approx(800.0), "Metal4": pytest.approx(300.0)}


def test_the_long_route_must_reach_a_millimetre_on_upper_metal():
    assert padring.long_route_problems(long_def(1000.0)) == []
    assert padring.long_route_problems(long_def(700.0, 300.0)) == []
    assert padring.long_route_problems(long_def(999.0)) == ["y_w1 runs 999.0 um on Metal3 and above, not 1000"]


def test_a_long_route_to_the_wrong_cell_or_missing_fails():
    assert padring.long_route_problems(long_def(1200.0, ends="( core_nor B ) ( cell_w1 Y )")) == [
        "y_w1 does not join ( cell_w1 Y ) and ( core_far A )"]
    assert padring.long_route_problems(None) == ["the run wrote no DEF"]
    with pytest.raises(padring.ExampleError, match="UNITS"):
        padring.route_lengths(long_def(1200.0).replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "y_w1")
    with pytest.raises(padring.ExampleError, match="no net y_w2"):
        padring.route_lengths(long_def(1200.0), "y_w2")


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
