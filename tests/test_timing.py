"""Tests of benches/timing.py, the figures of the clk2q, hazard, falling and setup benches, on the
committed logs of tests/cases and on copies of them with one line changed."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import timing  # noqa: E402
from benches.figures import FigureError, read_log  # noqa: E402
from tests.deckcount import simulations  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
SCHEMATIC = "clk2q_schematic_tt_1p.log"


def values(case, replace=None, drop=()):
    found = read_log(CASES / case, timing.REPEATS.get(case.split("_")[0], ()))
    for name in drop:
        del found[name]
    found.update(replace or {})
    return found


# CLK TO Q

def test_clk2q_figures_from_the_edges():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    rise = (found["tqr_dfrbp"] - found["tclk1_dfrbp"]) * 1e12
    fall = (found["tqf_dfrbp"] - found["tclk2_dfrbp"]) * 1e12
    assert result["sf_dfrbp_4_trise_ps"] == pytest.approx(rise)
    assert result["sf_dfrbp_4_tfall_ps"] == pytest.approx(fall)
    twin = result["sf_dfrbp_4_cmos_td_ps"]
    assert result["speedup_pct"] == pytest.approx(100 * (twin - (rise + fall) / 2) / twin)
    assert result["stock_ratio"] == pytest.approx((rise + fall) / 2 / result["sg13g2_dfrbp_1_td_ps"])
    assert result["t90_ratio"] == pytest.approx(result["sf_dfrbp_4_t90_ps"] / result["sf_dfrbp_4_cmos_t90_ps"])
    # the figures of the first release (13d7241) at tt and 1 pF
    assert result["speedup_pct"] == pytest.approx(9.09, abs=0.01)
    assert result["stock_ratio"] == pytest.approx(0.281, abs=0.001)


def test_clk2q_energy_and_pin_charges():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    assert result["sf_dfrbp_4_energy_pj"] == pytest.approx(-found["qdd_dfrbp"] * VDD * 1e12)
    assert result["sf_dfrbp_4_idle_q1_fj"] == pytest.approx(-found["qidle1_dfrbp"] * VDD * 1e15)
    cin = (found["qclkr_dfrbp"] - found["qclkf_dfrbp"]) / 2 / VDD * 1e15
    assert result["sf_dfrbp_4_clk_cin_ff"] == pytest.approx(cin)
    assert 5 < result["sf_dfrbp_4_clk_cin_ff"] < 12


def test_reset_pin_capacitance_in_femtofarads():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    cin = (found["qrbr_dfrbp"] - found["qrbf_dfrbp"]) / 2 / VDD * 1e15
    assert result["sf_dfrbp_4_reset_cin_ff"] == pytest.approx(cin)
    assert result["sf_dfrbp_4_reset_cin_ff"] == pytest.approx(20.55, abs=0.01)


@pytest.mark.parametrize("first, second", [("tqr", "tqf"), ("tclk1", "tclk2")])
def test_clk2q_refuses_swapped_edges(first, second):
    found = values("clk2q_tt_1p.log")
    swapped = {f"{first}_dfrbp": found[f"{second}_dfrbp"], f"{second}_dfrbp": found[f"{first}_dfrbp"]}
    with pytest.raises(FigureError, match="does not come before"):
        timing.clk2q(values("clk2q_tt_1p.log", swapped), VDD)


def test_clk2q_refuses_a_t90_before_the_half_swing():
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="tq90_dfrbpcmos"):
        timing.clk2q(values("clk2q_tt_1p.log", {"tq90_dfrbpcmos": found["tqr_dfrbpcmos"] - 1e-12}), VDD)


@pytest.mark.parametrize("name", ["tqr_dfrbp", "qdd_dfrbpcmos", "qrbr_dfrbpstock", "gmax2_dfrbp", "qend1_dfrbpcmos"])
def test_clk2q_refuses_a_missing_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.clk2q(values("clk2q_tt_1p.log", drop=[name]), VDD)


def test_clk2q_refuses_a_garbled_measure(tmp_path):
    lines = (CASES / "clk2q_tt_1p.log").read_text().splitlines()
    text = "\n".join("tqf_dfrbp = 2.57e-0x8" if line.startswith("tqf_dfrbp ") else line for line in lines)
    assert "2.57e-0x8" in text
    path = tmp_path / "garbled.log"
    path.write_text(text)
    with pytest.raises(FigureError, match="tqf_dfrbp is not a number"):
        timing.clk2q(read_log(path), VDD)


def test_clk2q_refuses_an_idle_cycle_that_lost_q():
    with pytest.raises(FigureError, match="idle clock"):
        timing.clk2q(values("clk2q_tt_1p.log", {"q65_dfrbp": 0.5}), VDD)


def test_reset_figures():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    assert result["dfrbp_4_clear_clkhigh_ps"] == pytest.approx((found["tclr1_dfrbp"] - found["trbf1_dfrbp"]) * 1e12)
    assert result["dfrbp_4_clear_clklow_ps"] == pytest.approx((found["tclr2_dfrbp"] - found["trbf2_dfrbp"]) * 1e12)
    assert result["dfrbp_4_g_lag_ps"] == pytest.approx((found["tgf1_dfrbp"] - found["trbf1_dfrbp"]) * 1e12)
    assert result["dfrbp_4_reset_frac"] < 0.01


@pytest.mark.parametrize("name, level", [("qmax1_dfrbp", 0.13), ("qlow2_dfrbpcmos", 0.125), ("gmax2_dfrbp", 0.2)])
def test_reset_figure_takes_the_highest_q_or_g(name, level):
    result = timing.clk2q(values("clk2q_tt_1p.log", {name: level * VDD}), VDD)
    cell = "dfrbp_4_cmos" if "cmos" in name else "dfrbp_4"
    assert result[f"{cell}_reset_frac"] == pytest.approx(level)


def test_reset_that_misses_q_gives_its_level_at_the_release():
    # Q still high at the release with CLK high, and cleared only by the next reset
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(values("clk2q_tt_1p.log", {"tclr1_dfrbp": found["tclr2_dfrbp"], "qlow1_dfrbp": VDD}), VDD)
    assert result["dfrbp_4_reset_frac"] == pytest.approx(1.0)
    assert not timing.holds(result["dfrbp_4_reset_frac"])
    assert "dfrbp_4_clear_clkhigh_ps" not in result
    assert "dfrbp_4_clear_clklow_ps" in result


def test_reset_refuses_a_q_low_at_the_release_that_was_never_cleared():
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="never cleared"):
        timing.clk2q(values("clk2q_tt_1p.log", {"tclr1_dfrbp": found["trbr1_dfrbp"] + 1e-12}), VDD)


# A clear at the very time of the release, or of the assertion, is no clear.
@pytest.mark.parametrize("clear, at", [("tclr1_dfrbp", "trbr1_dfrbp"), ("tclr2_dfrbpcmos", "trbr2_dfrbpcmos"),
                                       ("tclr1_dfrbpcmos", "trbf1_dfrbpcmos"), ("tclr2_dfrbp", "trbf2_dfrbp")])
def test_reset_refuses_a_clear_at_the_edge_of_reset(clear, at):
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="never cleared"):
        timing.clk2q(values("clk2q_tt_1p.log", {clear: found[at]}), VDD)


def test_reset_refuses_a_release_out_of_order():
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="trbr2_dfrbpcmos"):
        timing.clk2q(values("clk2q_tt_1p.log", {"trbr2_dfrbpcmos": found["tclk9_dfrbpcmos"] + 1e-12}), VDD)


def test_reset_refuses_a_register_that_takes_no_d_after_it():
    with pytest.raises(FigureError, match="does not take D = 1"):
        timing.clk2q(values("clk2q_tt_1p.log", {"qend2_dfrbpcmos": 0.6}), VDD)


# RESET HELD ACROSS CLK

def test_reset_hold_figures_of_the_committed_run():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    assert result["dfrbp_4_reset_hold_d1_q_frac"] == pytest.approx(found["qmaxh1_dfrbp"] / VDD)
    assert result["dfrbp_4_reset_hold_d0_qn_frac"] == pytest.approx(1 - found["qnminh0_dfrbp"] / VDD)
    # the first-release core holds Q_N within 3 mV of VDD in both cases
    assert result["dfrbp_4_reset_hold_frac"] == pytest.approx(1 - found["qnminh1_dfrbp"] / VDD)
    assert result["dfrbp_4_reset_hold_frac"] < 0.003
    assert result["dfrbp_4_cmos_reset_hold_frac"] < 0.001


@pytest.mark.parametrize("departure, holds", [(0.1001, False), (0.0999, True)])
def test_reset_hold_limit_just_past_and_just_short(departure, holds):
    result = timing.clk2q(values("clk2q_tt_1p.log", {"qmaxh0_dfrbpcmos": departure * VDD}), VDD)
    assert result["dfrbp_4_cmos_reset_hold_frac"] == pytest.approx(departure)
    assert timing.holds(result["dfrbp_4_cmos_reset_hold_frac"]) is holds


@pytest.mark.parametrize("q, q_n", [(0.05, 0.07), (0.07, 0.05)])
def test_reset_hold_takes_the_worse_of_q_and_q_n_in_both_orders(q, q_n):
    result = timing.clk2q(values("clk2q_tt_1p.log", {"qmaxh1_dfrbp": q * VDD, "qnminh1_dfrbp": (1 - q_n) * VDD}), VDD)
    assert result["dfrbp_4_reset_hold_d1_frac"] == pytest.approx(0.07)
    assert result["dfrbp_4_reset_hold_frac"] == pytest.approx(0.07)


@pytest.mark.parametrize("d1, d0", [(0.04, 0.06), (0.06, 0.04)])
def test_reset_hold_takes_the_worse_d_in_both_orders(d1, d0):
    result = timing.clk2q(values("clk2q_tt_1p.log", {"qnminh1_dfrbpcmos": (1 - d1) * VDD,
                                                     "qnminh0_dfrbpcmos": (1 - d0) * VDD}), VDD)
    assert result["dfrbp_4_cmos_reset_hold_frac"] == pytest.approx(0.06)
    assert result["dfrbp_4_cmos_reset_hold_d1_frac"] == pytest.approx(d1)
    assert result["dfrbp_4_cmos_reset_hold_d0_frac"] == pytest.approx(d0)


@pytest.mark.parametrize("name", ["qmaxh1_dfrbp", "qnminh0_dfrbpcmos", "trbrh0_dfrbp", "tclkfh1_dfrbpcmos",
                                  "qpreh0_dfrbp"])
def test_reset_hold_refuses_a_missing_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.clk2q(values("clk2q_tt_1p.log", drop=[name]), VDD)


def test_reset_hold_refuses_a_garbled_measure():
    with pytest.raises(FigureError, match="qnminh1_dfrbp is not a number"):
        timing.clk2q(values("clk2q_tt_1p.log", {"qnminh1_dfrbp": math.nan}), VDD)


@pytest.mark.parametrize("release, edge", [("trbrh1_dfrbp", "tclkh1_dfrbp"), ("trbrh0_dfrbpcmos", "tclkfh0_dfrbpcmos")])
def test_reset_hold_refuses_a_release_before_the_clk_edges(release, edge):
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="held low across CLK"):
        timing.clk2q(values("clk2q_tt_1p.log", {release: found[edge] - 1e-12}), VDD)


def test_reset_hold_refuses_a_q_not_set_before_the_d0_case():
    with pytest.raises(FigureError, match="does not hold Q = 1 before the reset held"):
        timing.clk2q(values("clk2q_tt_1p.log", {"qpreh0_dfrbpcmos": 0.5 * VDD}), VDD)


# CLK TO S

def test_clk2s_from_the_edges():
    found = values("clk2q_tt_1p.log")
    result = timing.clk2q(found, VDD)
    fall = (found["tsf_dfrbp"] - found["tclk1_dfrbp"]) * 1e12
    rise = (found["tsr_dfrbpcmos"] - found["tclk2_dfrbpcmos"]) * 1e12
    assert result["dfrbp_4_clk2s_fall_ps"] == pytest.approx(fall)
    assert result["dfrbp_4_cmos_clk2s_rise_ps"] == pytest.approx(rise)
    assert result["dfrbp_4_clk2s_ps"] == pytest.approx(
        (result["dfrbp_4_clk2s_fall_ps"] + result["dfrbp_4_clk2s_rise_ps"]) / 2)
    # S of the first-release core: 800 ps falling, 493 ps rising
    assert fall == pytest.approx(800.4, abs=0.5)


def test_clk2s_refuses_swapped_edges():
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="S of sf_dfrbp_4"):
        timing.clk2q(values("clk2q_tt_1p.log", {"tsf_dfrbp": found["tsr_dfrbp"], "tsr_dfrbp": found["tsf_dfrbp"]}), VDD)


def test_clk2s_refuses_an_edge_after_the_next_clk():
    found = values("clk2q_tt_1p.log")
    with pytest.raises(FigureError, match="tclk2_dfrbpcmos"):
        timing.clk2q(values("clk2q_tt_1p.log", {"tsf_dfrbpcmos": found["tclk2_dfrbpcmos"] + 1e-12}), VDD)


@pytest.mark.parametrize("name", ["tsf_dfrbp", "tsr_dfrbpcmos"])
def test_clk2s_refuses_a_missing_or_garbled_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.clk2q(values("clk2q_tt_1p.log", drop=[name]), VDD)
    with pytest.raises(FigureError, match=f"{name} is not a number"):
        timing.clk2q(values("clk2q_tt_1p.log", {name: math.inf}), VDD)


# SCHEMATIC RUN AND KIT PAIRS

def test_schematic_figures_of_the_committed_run():
    found = values(SCHEMATIC)
    result = timing.clk2q_schematic(found, VDD)
    rise = (found["tqr_pair8"] - found["tclk1_pair8"]) * 1e12
    fall = (found["tqf_pair8"] - found["tclk2_pair8"]) * 1e12
    assert result["sg13g2_dfrbp_1_buf_8_trise_ps"] == pytest.approx(rise)
    assert result["sg13g2_dfrbp_1_buf_8_td_ps"] == pytest.approx((rise + fall) / 2)
    assert result["sf_dfrbp_4_cmos_schematic_td_ps"] == pytest.approx(569.5, abs=0.5)
    assert result["dfrbp_4_schematic_clk2s_fall_ps"] == pytest.approx(
        (found["tsf_dfrbp"] - found["tclk1_dfrbp"]) * 1e12)


def test_schematic_beside_extracted():
    extracted = timing.clk2q(values("clk2q_tt_1p.log"), VDD)
    schematic = timing.clk2q_schematic(values(SCHEMATIC), VDD)
    result = timing.beside(extracted, schematic)
    assert result["sf_dfrbp_4_cmos_extraction_ps"] == pytest.approx(
        extracted["sf_dfrbp_4_cmos_td_ps"] - schematic["sf_dfrbp_4_cmos_schematic_td_ps"])
    assert result["dfrbp_4_pair16_ratio"] == pytest.approx(
        extracted["sf_dfrbp_4_td_ps"] / schematic["sg13g2_dfrbp_2_buf_16_td_ps"])
    # the first release at tt and 1 pF: 745 ps against the pair's 589 ps
    assert result["dfrbp_4_pair8_ratio"] == pytest.approx(1.264, abs=0.001)


@pytest.mark.parametrize("ours, ratio", [(1001.0, 1.001), (999.0, 0.999)])
def test_pair_ratio_just_past_and_just_short(ours, ratio):
    extracted = timing.clk2q(values("clk2q_tt_1p.log"), VDD) | {"sf_dfrbp_4_td_ps": ours}
    schematic = timing.clk2q_schematic(values(SCHEMATIC), VDD) | {"sg13g2_dfrbp_1_buf_8_td_ps": 1000.0}
    assert timing.beside(extracted, schematic)["dfrbp_4_pair8_ratio"] == pytest.approx(ratio, abs=1e-9)


@pytest.mark.parametrize("name", ["tqf_pair16", "tclk3_pair8", "tsr_dfrbp", "tqr_dfrbpcmos", "tqf_dfrbpstock"])
def test_schematic_refuses_a_missing_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.clk2q_schematic(values(SCHEMATIC, drop=[name]), VDD)


def test_schematic_refuses_a_garbled_measure(tmp_path):
    text = (CASES / SCHEMATIC).read_text()
    path = tmp_path / "garbled.log"
    path.write_text(text.replace("tqr_pair8           =  ", "tqr_pair8           =  x"))
    with pytest.raises(FigureError, match="tqr_pair8 is not a number"):
        timing.clk2q_schematic(read_log(path), VDD)


def test_schematic_refuses_swapped_pair_edges():
    found = values(SCHEMATIC)
    with pytest.raises(FigureError, match="sg13g2_dfrbp_2_buf_16"):
        timing.clk2q_schematic(values(SCHEMATIC, {"tqr_pair16": found["tqf_pair16"], "tqf_pair16": found["tqr_pair16"]}), VDD)


def test_pair_ratio_refuses_a_pair_without_a_delay():
    extracted = timing.clk2q(values("clk2q_tt_1p.log"), VDD)
    schematic = timing.clk2q_schematic(values(SCHEMATIC), VDD) | {"sg13g2_dfrbp_1_buf_8_td_ps": 0.0}
    with pytest.raises(FigureError, match="must be positive"):
        timing.beside(extracted, schematic)


# SCHEMATIC DECK

def bench_run_deck(tmp_path, edit=lambda text: text):
    """benches/clk2q.sp as sign-off hands it to ngspice: its cells included from cells.spice."""
    lines = (ROOT / "benches" / "clk2q.sp").read_text().splitlines()
    path = tmp_path / "run.sp"
    path.write_text(edit("\n".join(["* run at tt", ".include cells.spice", *lines[1:]]) + "\n"))
    return path


def test_schematic_deck_wires_the_pairs_as_the_kit_register(tmp_path):
    deck = timing.schematic_deck(bench_run_deck(tmp_path), "/kit/sg13g2_stdcell.spice").splitlines()
    assert f".include {ROOT / 'cells' / 'sf_dfrbp_4' / 'sf_dfrbp_4.spice'}" in deck
    assert ".include /kit/sg13g2_stdcell.spice" in deck
    assert ".include cells.spice" not in deck
    assert "xpair8 qflop_pair8 qn_pair8 clk_pair8 d_pair8 rb_pair8 vdd_pair8 0 sg13g2_dfrbp_1" in deck
    assert "xbuf_pair16 q_pair16 qflop_pair16 vdd_pair16 0 sg13g2_buf_16" in deck
    assert "cl_pair16 q_pair16 0 {cload}" in deck
    for stage in ("xc1", "xc2", "xd1", "xd2", "xr1", "xr2"):
        assert sum(line.startswith(f"{stage}_pair8 ") and line.endswith(" sg13g2_inv_1") for line in deck) == 1
    assert not any("qidle" in line for line in deck)


def test_schematic_deck_simulates_once_on_one_thread(tmp_path):
    deck = timing.schematic_deck(bench_run_deck(tmp_path), "/kit/sg13g2_stdcell.spice")
    assert simulations(deck) == (1, True, False)


def test_schematic_deck_refuses_a_deck_without_its_cells_or_kit_register(tmp_path):
    with pytest.raises(FigureError, match="cells.spice"):
        timing.schematic_deck(bench_run_deck(tmp_path, lambda text: text.replace(".include cells.spice\n", "")), "k")
    with pytest.raises(FigureError, match="xdfrbpstock"):
        timing.schematic_deck(bench_run_deck(tmp_path, lambda text: text.replace(" sg13g2_dfrbp_1\n", " nokit_dff\n")),
                              "k")
    with pytest.raises(FigureError, match="cannot read"):
        timing.schematic_deck(tmp_path / "none.sp", "k")


def test_kit_cells_of_the_kit_and_of_a_wrong_netlist(tmp_path):
    timing.kit_cells(timing.kit.path("stdcell_spice"))
    path = tmp_path / "stdcells.spice"
    text = timing.kit.path("stdcell_spice").read_text()
    path.write_text(text.replace(".subckt sg13g2_buf_16 X A VDD VSS", ".subckt sg13g2_buf_16 A X VDD VSS"))
    with pytest.raises(FigureError, match="sg13g2_buf_16"):
        timing.kit_cells(path)
    with pytest.raises(FigureError, match="cannot read"):
        timing.kit_cells(tmp_path / "nokit.spice")


def test_schematic_run_that_fails_voids_the_run(monkeypatch, capsys, tmp_path):
    # the bench deck without models: ngspice stops on the unknown sg13_lv devices
    bench_run_deck(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "clk2q_tt_1p.log").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert timing.main(["clk2q", "--log", str(tmp_path / "run.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice failed" in captured.err
    assert (tmp_path / "schematic" / "run.log").is_file()


def test_command_prints_the_schematic_figures_beside_the_extracted(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(timing, "simulate_schematic", lambda folder: values(SCHEMATIC))
    assert timing.main(["clk2q", "--log", str(CASES / "clk2q_tt_1p.log")]) == 0
    out = capsys.readouterr().out
    assert "dfrbp_4_pair8_ratio = 1.264" in out
    assert "sf_dfrbp_4_cmos_schematic_td_ps = 569.5" in out
    assert "sf_dfrbp_4_cmos_td_ps = 819.0" in out


def test_command_fails_on_a_schematic_run_without_a_measure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(timing, "simulate_schematic", lambda folder: values(SCHEMATIC, drop=["tqf_pair8"]))
    assert timing.main(["clk2q", "--log", str(CASES / "clk2q_tt_1p.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tqf_pair8" in captured.err


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_run_in_both_orders(order):
    runs = {"clk2q/tt_cload_1p": {"speedup_pct": order[0]}, "clk2q/ss_cload_0.3p": {"speedup_pct": order[1]}}
    where, value = timing.worst(runs, "speedup_pct", least=True)
    assert value == 0.3
    assert where == ("clk2q/tt_cload_1p" if order[0] == 0.3 else "clk2q/ss_cload_0.3p")
    where, value = timing.worst(runs, "speedup_pct", least=False)
    assert value == 0.5


def test_worst_run_refuses_a_run_without_the_figure():
    with pytest.raises(FigureError, match="ss_cload_1p"):
        timing.worst({"clk2q/tt_cload_1p": {"t90_ratio": 1.0}, "clk2q/ss_cload_1p": {}}, "t90_ratio", least=False)
    with pytest.raises(FigureError, match="no run"):
        timing.worst({}, "t90_ratio", least=False)


# HAZARDS

def test_hazard_figures_of_the_committed_run():
    result = timing.hazard(values("hazard_tt_1p.log"), VDD)
    # The lead-gate stage lifts a Q that should hold (design review L2); the twin does not.
    assert result["dfrbp_4_excursion_frac"] == pytest.approx(0.363, abs=0.001)
    assert result["dfrbp_4_cmos_excursion_frac"] < 0.01
    assert result["dfrbp_4_rem_held_points"] == 3


def test_hazard_takes_a_point_that_ends_off_both_rails_as_held():
    # arr1 of the twin, point 1, took D = 1; ending at 0.89 VDD it neither took it cleanly nor held
    found = values("hazard_tt_1p.log", {"end_arr1_dfrbpcmos_1": 0.89 * VDD})
    result = timing.hazard(found, VDD)
    assert result["dfrbp_4_cmos_excursion_frac"] == pytest.approx(found["max_arr1_dfrbpcmos_1"] / VDD)
    found = values("hazard_tt_1p.log", {"end_arr1_dfrbpcmos_1": 0.91 * VDD})
    assert timing.hazard(found, VDD)["dfrbp_4_cmos_excursion_frac"] < 0.01


@pytest.mark.parametrize("excursion, holds", [(0.1001, False), (0.0999, True)])
def test_hazard_limit_just_past_and_just_short(excursion, holds):
    # point 10 of arr1 held Q = 0 in the twin; its highest Q is moved to just past or just short of the limit
    result = timing.hazard(values("hazard_tt_1p.log", {"max_arr1_dfrbpcmos_10": excursion * VDD}), VDD)
    assert result["dfrbp_4_cmos_excursion_frac"] == pytest.approx(excursion)
    assert timing.holds(result["dfrbp_4_cmos_excursion_frac"]) is holds


def test_hazard_excursion_of_q_held_at_one_is_its_dip():
    result = timing.hazard(values("hazard_tt_1p.log", {"min_arr0_dfrbpcmos_10": 0.95 * VDD}), VDD)
    assert result["dfrbp_4_cmos_arr0_excursion_frac"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0.05, 0.07), (0.07, 0.05)])
def test_hazard_picks_the_largest_in_both_orders(order):
    found = values("hazard_tt_1p.log", {"max_arr1_dfrbpcmos_9": order[0] * VDD, "max_arr1_dfrbpcmos_10": order[1] * VDD})
    result = timing.hazard(found, VDD)
    assert result["dfrbp_4_cmos_excursion_frac"] == pytest.approx(0.07)
    worst = 9 if order[0] > order[1] else 10
    offset = (found[f"tmove_arr1_dfrbpcmos_{worst}"] - found[f"tclk_dfrbpcmos_{worst}"]) * 1e12
    assert result["dfrbp_4_cmos_excursion_at_ps"] == pytest.approx(offset)


@pytest.mark.parametrize("name", ["max_ret0_dfrbp_7", "end_rem_dfrbpcmos_16", "tmove_arr0_dfrbp_3", "points"])
def test_hazard_refuses_a_point_without_its_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.hazard(values("hazard_tt_1p.log", drop=[name]), VDD)


def test_hazard_refuses_a_point_that_did_not_start_from_its_state():
    with pytest.raises(FigureError, match="run void"):
        timing.hazard(values("hazard_tt_1p.log", {"pre_arr0_dfrbp_4": 0.5 * VDD}), VDD)


def test_hazard_refuses_a_sweep_that_does_not_cross_the_edge():
    # every point of rem in the twin made to hold Q
    low = {f"end_rem_dfrbpcmos_{k}": 0.0 for k in range(1, 17)}
    with pytest.raises(FigureError, match="does not cross the edge"):
        timing.hazard(values("hazard_tt_1p.log", low), VDD)


def test_worst_point_refuses_nothing_to_judge():
    with pytest.raises(FigureError):
        timing.worst_point([])


# FALLING EDGE

def test_falling_figures_of_the_committed_run():
    found = values("falling_tt.log")
    result = timing.falling(found, VDD)
    assert result["dfrbp_4_fe1slow_excursion_frac"] == pytest.approx(found["max_fe1slow_dfrbp"] / VDD)
    assert result["dfrbp_4_fe0fast_excursion_frac"] == pytest.approx(1 - found["min_fe0fast_dfrbp"] / VDD)
    assert result["dfrbp_4_excursion_frac"] == pytest.approx(0.0382, abs=0.0001)


@pytest.mark.parametrize("order", [(0.06, 0.08), (0.08, 0.06)])
def test_falling_picks_the_largest_in_both_orders(order):
    found = values("falling_tt.log", {"max_fe1fast_dfrbpcmos": order[0] * VDD, "max_fe1slow_dfrbpcmos": order[1] * VDD})
    assert timing.falling(found, VDD)["dfrbp_4_cmos_excursion_frac"] == pytest.approx(0.08)


def test_falling_q_that_flips_reads_as_a_full_excursion():
    result = timing.falling(values("falling_tt.log", {"max_fe1slow_dfrbp": VDD}), VDD)
    assert result["dfrbp_4_excursion_frac"] == pytest.approx(1.0)
    assert not timing.holds(result["dfrbp_4_excursion_frac"])


@pytest.mark.parametrize("name", ["min_fe0slow_dfrbp", "after_fe1fast_dfrbpcmos"])
def test_falling_refuses_a_missing_measure(name):
    with pytest.raises(FigureError, match=name):
        timing.falling(values("falling_tt.log", drop=[name]), VDD)


def test_falling_refuses_a_register_that_takes_no_new_d():
    with pytest.raises(FigureError, match="does not take the new D"):
        timing.falling(values("falling_tt.log", {"after_fe0slow_dfrbpcmos": VDD}), VDD)


# SETUP

def test_setup_figures_of_the_committed_run():
    found = values("setup_tt_1p.log")
    result = timing.setup(found, VDD)
    assert result["dfrbp_4_cmos_setup_ps"] == pytest.approx(found["setup_r_dfrbpcmos"] * 1e12)
    assert result["dfrbp_4_setup_ratio"] == pytest.approx(result["dfrbp_4_setup_ps"] / result["dfrbp_4_cmos_setup_ps"])
    assert result["dfrbp_4_setup_step_ps"] == pytest.approx(1700 / 1024)


@pytest.mark.parametrize("rise, fall", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_setup_takes_the_worse_edge_in_both_orders(rise, fall):
    result = timing.setup(values("setup_tt_1p.log", {"setup_r_dfrbp": rise, "setup_f_dfrbp": fall}), VDD)
    assert result["dfrbp_4_setup_ps"] == pytest.approx(300)


def test_setup_refuses_a_search_that_never_passed():
    found = values("setup_tt_1p.log")
    top = found["bracket_hi"]
    with pytest.raises(FigureError, match="end of its bracket"):
        timing.setup(values("setup_tt_1p.log", {"hi_f_dfrbp": top, "lo_f_dfrbp": top - 1.7e-9 / 1024,
                                                "pass_f_dfrbp": 0}), VDD)


def test_setup_refuses_a_search_that_never_failed():
    found = values("setup_tt_1p.log")
    bottom = found["bracket_lo"]
    with pytest.raises(FigureError, match="end of its bracket"):
        timing.setup(values("setup_tt_1p.log", {"lo_r_dfrbpcmos": bottom, "hi_r_dfrbpcmos": bottom + 1.7e-9 / 1024,
                                                "pass_r_dfrbpcmos": 10}), VDD)


def test_setup_refuses_ends_that_are_not_one_step_apart():
    found = values("setup_tt_1p.log")
    with pytest.raises(FigureError, match="wide"):
        timing.setup(values("setup_tt_1p.log", {"hi_r_dfrbp": found["hi_r_dfrbp"] + 2e-12}), VDD)


@pytest.mark.parametrize("name", ["setup_f_dfrbpcmos", "trials", "bracket_hi"])
def test_setup_refuses_a_missing_value(name):
    with pytest.raises(FigureError, match=name):
        timing.setup(values("setup_tt_1p.log", drop=[name]), VDD)


def test_setup_skips_the_trials_and_refuses_a_final_value_printed_twice(tmp_path):
    text = (CASES / "setup_tt_1p.log").read_text()
    assert text.count("trial_vdd") == 10
    path = tmp_path / "twice.log"
    path.write_text(text + "setup_r_dfrbp = 1E-10\n")
    with pytest.raises(FigureError, match="printed twice"):
        read_log(path, timing.REPEATS["setup"])


def test_holds_is_the_limit_of_the_rows():
    assert timing.HOLD == 0.1
    assert timing.holds(0.0) and not timing.holds(0.1) and not timing.holds(math.nan)


@pytest.mark.parametrize("reference", [-1e-10, 6e-9])
def test_setup_refuses_a_reference_delay_off_its_own_edge(reference):
    # Q that did not move on the edge far from D (a reset too short to clear it, say) gives a
    # reference taken from another edge
    with pytest.raises(FigureError, match="did not follow its own CLK edge"):
        timing.setup(values("setup_tt_1p.log", {"ref_r_dfrbpcmos": reference}), VDD)


def test_setup_refuses_a_missing_reference():
    with pytest.raises(FigureError, match="ref_f_dfrbp"):
        timing.setup(values("setup_tt_1p.log", drop=["ref_f_dfrbp"]), VDD)


# COMMAND

def test_command_prints_the_setup_figures_past_the_repeated_trials(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert timing.main(["setup", "--log", str(CASES / "setup_tt_1p.log")]) == 0
    out = capsys.readouterr().out
    assert "dfrbp_4_setup_ratio = 1.268" in out
    assert "trial_" not in out


def test_command_fails_on_a_void_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    path = tmp_path / "hazard.log"
    path.write_text("\n".join(line for line in (CASES / "hazard_tt_1p.log").read_text().splitlines()
                              if not line.startswith("max_rem_dfrbp_16 ")) + "\n")
    assert timing.main(["hazard", "--log", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "max_rem_dfrbp_16" in captured.err


def test_command_without_a_log_or_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main(["clk2q"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert timing.main(["falling", "--log", str(CASES / "falling_tt.log")]) == 1
