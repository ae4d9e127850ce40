import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "hand"))

from benches import figures  # noqa: E402
from benches.figures import FigureError  # noqa: E402
import hand  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def log_with(tmp_path, case, replace=None, drop=None, add=""):
    lines = (CASES / case).read_text().splitlines()
    out = []
    for line in lines:
        name = line.split("=")[0].strip()
        if drop and name == drop:
            continue
        if replace and name in replace:
            line = f"{name} = {replace[name]}"
        out.append(line)
    path = tmp_path / case
    path.write_text("\n".join(out) + "\n" + add)
    return path


def delay_case(tmp_path=None, **change):
    path = log_with(tmp_path, "delay_tt_1p.log", **change) if change else CASES / "delay_tt_1p.log"
    return figures.delay(figures.read_log(path), VDD)


# DELAY

def test_delay_figures_of_the_committed_run():
    result = delay_case()
    assert result["inv_speedup_pct"] == pytest.approx(13.84, abs=0.01)
    assert result["inv_t90_ratio"] == pytest.approx(1.1873, abs=1e-4)
    assert result["inv_cin_ratio"] == pytest.approx(1.0200, abs=1e-3)
    assert result["sf_inv_4_td_ps"] == pytest.approx((494.975 + 676.982) / 2, abs=0.01)
    assert result["sf_inv_4_cmos_energy_pj"] == pytest.approx(1.21779e-12 * VDD * 1e12, rel=1e-4)


def test_rise_and_fall_are_not_interchanged():
    result = delay_case()
    assert result["sf_inv_4_cmos_trise_ps"] == pytest.approx(740.54, abs=0.01)
    assert result["sf_inv_4_cmos_tfall_ps"] == pytest.approx(619.66, abs=0.01)


def test_slower_ncmos_cell_gives_a_negative_speedup(tmp_path):
    result = delay_case(tmp_path, replace={"trise_inv": "9e-10", "tfall_inv": "9e-10"})
    assert result["inv_speedup_pct"] < 0
    assert result["inv_stock_speedup_pct"] < 0


def test_energy_delay_ratio_follows_energy(tmp_path):
    base = delay_case()
    more = delay_case(tmp_path, replace={"qdd_inv": "-2.4e-12"})
    assert more["inv_edp_ratio"] == pytest.approx(base["inv_edp_ratio"] * 2.4e-12 / 1.241566e-12, rel=1e-3)
    assert more["inv_edp_ratio"] > 1 > base["inv_edp_ratio"]


@pytest.mark.parametrize("name", ["tfall_cmos", "qa_rise_inv", "qdd_stock", "t90_inv"])
def test_missing_measure_fails(tmp_path, name):
    with pytest.raises(FigureError, match=name):
        delay_case(tmp_path, drop=name)


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "-"])
def test_garbled_measure_fails(tmp_path, word):
    with pytest.raises(FigureError, match="trise_inv"):
        delay_case(tmp_path, replace={"trise_inv": word})


def test_negative_delay_fails(tmp_path):
    with pytest.raises(FigureError, match="slewr_cmos"):
        delay_case(tmp_path, replace={"slewr_cmos": "-1e-10"})


def test_no_supply_charge_fails(tmp_path):
    with pytest.raises(FigureError, match="supply charge"):
        delay_case(tmp_path, replace={"qdd_cmos": "0"})


def test_value_printed_twice_differently_fails(tmp_path):
    path = log_with(tmp_path, "delay_tt_1p.log", add="tfall_inv = 1e-10\n")
    with pytest.raises(FigureError, match="twice"):
        figures.read_log(path)


# LONG NET

def test_long_net_figures_of_the_committed_run():
    result = delay_case()
    assert result["sf_inv_4_long_td_ps"] == pytest.approx((419.8486 + 345.6979) / 2, abs=0.01)
    assert result["sf_inv_4_cmos_long_td_ps"] == pytest.approx((365.2308 + 320.6250) / 2, abs=0.01)
    assert result["sf_inv_4_long_t90_ps"] == pytest.approx(1164.957, abs=0.01)
    assert result["inv_long_speedup_pct"] == pytest.approx(-11.62, abs=0.01)
    assert result["inv_long_t90_ratio"] == pytest.approx(1164.957 / 874.3985, rel=1e-5)


def test_long_net_leaves_the_lumped_figures_alone(tmp_path):
    base = delay_case()
    result = delay_case(tmp_path, replace={"trise_invl": "9e-10", "tfall_invl": "9e-10", "t90_invl": "3e-9"})
    assert result["inv_long_speedup_pct"] < 0
    for name in ("inv_speedup_pct", "inv_t90_ratio", "sf_inv_4_td_ps", "sf_inv_4_t90_ps"):
        assert result[name] == base[name]


@pytest.mark.parametrize("inv, cmos, speedup", [("3e-10", "4e-10", 25.0), ("4e-10", "3e-10", -100 / 3)])
def test_long_net_speedup_sign_follows_the_faster_cell(tmp_path, inv, cmos, speedup):
    result = delay_case(tmp_path, replace={"trise_invl": inv, "tfall_invl": inv,
                                           "trise_cmosl": cmos, "tfall_cmosl": cmos})
    assert result["inv_long_speedup_pct"] == pytest.approx(speedup)
    assert (result["inv_long_speedup_pct"] > 0) == (float(inv) < float(cmos))


@pytest.mark.parametrize("inv, cmos", [("1e-9", "2e-9"), ("2e-9", "1e-9")])
def test_long_net_t90_ratio_is_not_inverted(tmp_path, inv, cmos):
    result = delay_case(tmp_path, replace={"t90_invl": inv, "t90_cmosl": cmos})
    assert result["inv_long_t90_ratio"] == pytest.approx(float(inv) / float(cmos))


@pytest.mark.parametrize("name", ["trise_invl", "tfall_invl", "t90_invl", "trise_cmosl", "tfall_cmosl", "t90_cmosl"])
def test_missing_long_net_measure_fails(tmp_path, name):
    with pytest.raises(FigureError, match=name):
        delay_case(tmp_path, drop=name)


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "-inf", "-"])
@pytest.mark.parametrize("name", ["tfall_cmosl", "t90_invl"])
def test_garbled_long_net_measure_fails(tmp_path, name, word):
    with pytest.raises(FigureError, match=name):
        delay_case(tmp_path, replace={name: word})


@pytest.mark.parametrize("word", ["0", "-3e-10"])
def test_long_net_delay_that_is_not_positive_fails(tmp_path, word):
    with pytest.raises(FigureError, match="trise_cmosl"):
        delay_case(tmp_path, replace={"trise_cmosl": word})


# LEAKAGE

def leakage(inv, cmos, stock=(1e-10, 2e-10)):
    values = {}
    for key, pair in (("inv", inv), ("cmos", cmos), ("stock", stock)):
        values[f"idd_{key}_a0"], values[f"idd_{key}_a1"] = pair
    return figures.leakage(values)


@pytest.mark.parametrize("inv", [(5e-10, 1e-10), (1e-10, 5e-10)])
@pytest.mark.parametrize("cmos", [(2e-10, 1e-10), (1e-10, 2e-10)])
def test_leakage_ratio_takes_each_worst_state(inv, cmos):
    result = leakage(inv, cmos)
    assert result["inv_4_ratio"] == pytest.approx(2.5)
    assert result["sf_inv_4_worst_na"] == pytest.approx(0.5)
    assert result["sf_inv_4_cmos_worst_na"] == pytest.approx(0.2)


def test_leakage_of_the_committed_run():
    result = figures.leakage(figures.read_log(CASES / "leakage_tt.log"))
    assert result["inv_4_ratio"] == pytest.approx(5.45167 / 1.8011, rel=1e-4)
    assert result["sf_inv_4_a0_na"] == pytest.approx(0.121597, rel=1e-4)


def test_current_back_into_the_source_fails():
    with pytest.raises(FigureError, match="returns"):
        leakage((1e-10, -1e-10), (1e-10, 1e-10))


def test_twin_without_current_fails():
    with pytest.raises(FigureError, match="sf_inv_4_cmos"):
        leakage((1e-10, 1e-10), (0.0, 0.0))


def test_missing_state_fails(tmp_path):
    path = log_with(tmp_path, "leakage_tt.log", drop="idd_cmos_a1")
    with pytest.raises(FigureError, match="idd_cmos_a1"):
        figures.leakage(figures.read_log(path))


# RING AND LEVELS

def test_ring_of_the_committed_run():
    result = figures.ring(figures.read_log(CASES / "ring_tt.log"), VDD)
    assert result["sf_inv_4_period_ps"] == pytest.approx(2557.36, abs=0.01)
    assert result["speedup_pct"] == pytest.approx(100 * (9.107366 - 10.22944) / 9.107366, abs=1e-3)


def test_faster_ncmos_ring_gives_a_positive_speedup(tmp_path):
    path = log_with(tmp_path, "ring_tt.log", replace={"period4_inv": "8e-09"})
    assert figures.ring(figures.read_log(path), VDD)["speedup_pct"] > 0


def test_ring_that_stopped_fails(tmp_path):
    path = log_with(tmp_path, "ring_tt.log", replace={"period4_cmos": "failed"})
    with pytest.raises(FigureError, match="period4_cmos"):
        figures.ring(figures.read_log(path), VDD)


def test_levels_are_fractions_of_the_corner_supply():
    result = figures.levels(figures.read_log(CASES / "levels_tt.log"), VDD)
    assert result["inv_4_high_frac"] == pytest.approx(1.1927 / VDD, abs=1e-4)
    assert result["inv_4_low_frac"] == pytest.approx(0.0030673 / VDD, rel=1e-3)
    assert figures.levels(figures.read_log(CASES / "levels_tt.log"), 1.08)["inv_4_high_frac"] > 1.1


def test_missing_level_fails(tmp_path):
    path = log_with(tmp_path, "levels_tt.log", drop="low_inv")
    with pytest.raises(FigureError, match="low_inv"):
        figures.levels(figures.read_log(path), VDD)


# COMMAND

def test_command_prints_the_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["delay", "--log", str(CASES / "delay_tt_1p.log")]) == 0
    out = capsys.readouterr().out
    assert "inv_speedup_pct = 13.8" in out
    assert "inv_edp_ratio = " in out


@pytest.mark.parametrize("vdd", [None, "", "1.2V", "0"])
def test_command_without_the_corner_supply_fails(monkeypatch, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert figures.main(["levels", "--log", str(CASES / "levels_tt.log")]) == 1


def test_command_without_a_log_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ring"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert figures.main(["ring"]) == 1


# HAND CHECKS

@pytest.mark.parametrize("measured, ok", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_tolerance_edges(measured, ok):
    if ok:
        hand.within(measured, 1.0, 0.20, "case")
    else:
        with pytest.raises(hand.HandMiss):
            hand.within(measured, 1.0, 0.20, "case")


@pytest.mark.parametrize("measured, reference", [(1.0, 0.0), (0.0, 1.0), (float("nan"), 1.0), (1.0, -1.0)])
def test_tolerance_refuses_what_it_cannot_compare(measured, reference):
    with pytest.raises(hand.HandError) as caught:
        hand.within(measured, reference, 0.20, "case")
    assert not isinstance(caught.value, hand.HandMiss)


def test_edge_check_passes_the_committed_twin():
    # Hand values of the twin at 1.0 pF and tt, from its devices alone (tests/hand)
    hand.check_edges(740.54, 619.66, 688.4, 551.5)


def test_edge_check_catches_swapped_rise_and_fall():
    with pytest.raises(hand.HandError):
        hand.check_edges(619.66, 740.54, 688.4, 551.5)


def test_edge_ratio_catches_a_swap_that_each_edge_allows():
    hand.check_edges(700.0, 600.0, 700.0, 600.0)
    with pytest.raises(hand.HandError, match="rise over fall"):
        hand.check_edges(600.0, 700.0, 700.0, 600.0)


def test_kit_devices_are_read_in_their_units():
    devices = hand.devices_of(hand.kit.path("stdcell_spice"), "sg13g2_inv_1")
    assert sorted((d["model"], d["w"], d["l"]) for d in devices.values()) == [
        ("sg13_lv_nmos", pytest.approx(0.74), pytest.approx(0.13)),
        ("sg13_lv_pmos", pytest.approx(1.12), pytest.approx(0.13))]


def test_gate_capacitance_per_area_of_the_kit():
    # 3.9 eps0 over toxo (2.2404 nm NMOS, 1.9704 nm PMOS at tt, 4 percent thicker at ss)
    assert hand.gate_capacitance_per_area("sg13_lv_nmos", "tt") * 1e3 == pytest.approx(15.41, abs=0.01)
    assert hand.gate_capacitance_per_area("sg13_lv_pmos", "tt") * 1e3 == pytest.approx(17.52, abs=0.01)
    assert hand.gate_capacitance_per_area("sg13_lv_nmos", "ss") * 1e3 == pytest.approx(15.41 / 1.04, abs=0.01)


def test_missing_signoff_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(hand, "RUNS", tmp_path)
    with pytest.raises(hand.HandError, match="missing") as caught:
        hand.edp_ratios("0p3")
    assert not isinstance(caught.value, hand.HandMiss)


# ENERGY-DELAY ROWS

@pytest.mark.parametrize("ratios, corner", [({"tt": 0.9, "ss": 0.95}, "ss"), ({"tt": 0.95, "ss": 0.9}, "tt")])
def test_edp_takes_the_worst_corner(ratios, corner):
    assert hand.check_edp(ratios) == (corner, 0.95)


@pytest.mark.parametrize("ratios", [{"tt": 1.001, "ss": 0.9}, {"tt": 0.9, "ss": 1.001}])
def test_edp_just_over_one_fails_at_either_corner(ratios):
    with pytest.raises(hand.HandMiss, match="1.0010"):
        hand.check_edp(ratios)


def test_edp_at_one_passes():
    assert hand.check_edp({"tt": 1.0, "ss": 0.999}) == ("tt", 1.0)


@pytest.mark.parametrize("ratios", [{"tt": 0.9}, {}, {"tt": float("nan"), "ss": 0.9},
                                    {"tt": 0.9, "ss": float("nan")}])
def test_edp_missing_or_garbled_corner_fails(ratios):
    with pytest.raises(hand.HandError) as caught:
        hand.check_edp(ratios)
    assert not isinstance(caught.value, hand.HandMiss)
