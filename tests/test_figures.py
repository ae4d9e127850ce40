import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "hand"))

from benches import figures, timing  # noqa: E402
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
    assert result["inv_speedup_pct"] == pytest.approx(34.91, abs=0.01)
    assert result["inv_t90_ratio"] == pytest.approx(0.5375, abs=1e-4)
    assert result["inv_cin_ratio"] == pytest.approx(0.8813, abs=1e-3)
    assert result["sf_inv_4_td_ps"] == pytest.approx((379.0738 + 465.7733) / 2, abs=0.01)
    assert result["sf_inv_4_cmos_energy_pj"] == pytest.approx(1.21798e-12 * VDD * 1e12, rel=1e-4)


def test_rise_and_fall_are_not_interchanged():
    result = delay_case()
    assert result["sf_inv_4_cmos_trise_ps"] == pytest.approx(747.26, abs=0.01)
    assert result["sf_inv_4_cmos_tfall_ps"] == pytest.approx(550.65, abs=0.01)


def test_slews_of_the_committed_run():
    result = delay_case()
    assert result["sf_inv_4_cmos_slew_rise_ps"] == pytest.approx(1545.650, abs=0.01)
    assert result["sf_inv_4_cmos_slew_fall_ps"] == pytest.approx(985.0803, abs=0.01)
    assert result["sf_inv_4_slew_rise_ps"] == pytest.approx(792.8436, abs=0.01)


# made-up slews, unequal on the two edges
@pytest.mark.parametrize("key, cell", [("inv", "sf_inv_4"), ("cmos", "sf_inv_4_cmos"), ("stock", "sg13g2_inv_4"),
                                       ("nand_b", "sf_nand2_4_b"), ("nandcmos_a", "sf_nand2_4_cmos_a")])
def test_slews_keep_their_edge_and_scale(tmp_path, key, cell):
    result = delay_case(tmp_path, replace={f"slewr_{key}": "1.25e-09", f"slewf_{key}": "4e-10"})
    assert result[f"{cell}_slew_rise_ps"] == pytest.approx(1250.0)
    assert result[f"{cell}_slew_fall_ps"] == pytest.approx(400.0)


def test_slower_ncmos_cell_gives_a_negative_speedup(tmp_path):
    result = delay_case(tmp_path, replace={"trise_inv": "9e-10", "tfall_inv": "9e-10"})
    assert result["inv_speedup_pct"] < 0
    assert result["inv_stock_speedup_pct"] < 0


def test_energy_delay_ratio_follows_energy(tmp_path):
    base = delay_case()
    more = delay_case(tmp_path, replace={"qdd_inv": "-2.4e-12"})
    assert more["inv_edp_ratio"] == pytest.approx(base["inv_edp_ratio"] * 2.4e-12 / 1.26749e-12, rel=1e-3)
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


# NAND2 DELAY

def test_nand2_figures_of_the_committed_run():
    result = delay_case()
    assert result["sf_nand2_4_a_td_ps"] == pytest.approx((400.4132 + 633.7962) / 2, abs=0.01)
    assert result["sf_nand2_4_cmos_b_tfall_ps"] == pytest.approx(702.7972, abs=0.01)
    assert result["sf_nand2_4_b_cin_ff"] == pytest.approx((1.72806 + 1.68178) / 2 / VDD * 10, rel=1e-5)
    assert result["sf_nand2_4_cmos_a_energy_pj"] == pytest.approx(1.22218 * VDD, rel=1e-5)
    speedup = {pin: 100 * (1 - (rise + fall) / (twin_rise + twin_fall)) for pin, rise, fall, twin_rise, twin_fall in
               (("a", 400.4132, 633.7962, 964.7251, 694.7737), ("b", 409.2862, 643.7629, 972.0093, 702.7972))}
    assert result["nand2_a_speedup_pct"] == pytest.approx(speedup["a"], abs=1e-3)
    assert result["nand2_b_speedup_pct"] == pytest.approx(speedup["b"], abs=1e-3)
    assert result["nand2_speedup_pct"] == pytest.approx(speedup["b"], abs=1e-3)
    assert result["nand2_t90_ratio"] == pytest.approx(950.0828 / 2220.676, rel=1e-5)
    assert result["nand2_cin_ratio"] == pytest.approx((1.72806 + 1.68178) / (1.79960 + 1.76456), rel=1e-5)
    assert result["nand2_speedup_worse_b"] == result["nand2_t90_worse_b"] == result["nand2_cin_worse_b"] == 1


def delays(tmp_path, measures, twin, nand_a, nand_b):
    words = {("nandcmos", "a"): twin, ("nandcmos", "b"): twin, ("nand", "a"): nand_a, ("nand", "b"): nand_b}
    return delay_case(tmp_path, replace={f"{measure}_{key}_{pin}": word
                                         for (key, pin), word in words.items() for measure in measures})


@pytest.mark.parametrize("nand_a, nand_b, worse_b", [("8e-10", "6e-10", 0), ("6e-10", "8e-10", 1)])
def test_nand2_speedup_takes_the_slower_input(tmp_path, nand_a, nand_b, worse_b):
    result = delays(tmp_path, ("trise", "tfall"), "1e-9", nand_a, nand_b)
    assert result["nand2_a_speedup_pct"] == pytest.approx(100 - float(nand_a) * 1e11)
    assert result["nand2_b_speedup_pct"] == pytest.approx(100 - float(nand_b) * 1e11)
    assert result["nand2_speedup_pct"] == pytest.approx(20.0)
    assert result["nand2_speedup_worse_b"] == worse_b


@pytest.mark.parametrize("nand_a, nand_b, worse_b", [("1.5e-9", "1e-9", 0), ("1e-9", "1.5e-9", 1)])
def test_nand2_t90_ratio_takes_the_larger_input(tmp_path, nand_a, nand_b, worse_b):
    result = delays(tmp_path, ("t90",), "2e-9", nand_a, nand_b)
    assert result["nand2_a_t90_ratio"] == pytest.approx(float(nand_a) / 2e-9)
    assert result["nand2_b_t90_ratio"] == pytest.approx(float(nand_b) / 2e-9)
    assert result["nand2_t90_ratio"] == pytest.approx(0.75)
    assert result["nand2_t90_worse_b"] == worse_b


@pytest.mark.parametrize("nand_a, nand_b, worse_b", [("-2.4e-12", "-1.2e-12", 0), ("-1.2e-12", "-2.4e-12", 1)])
def test_nand2_edp_ratio_takes_the_larger_input(tmp_path, nand_a, nand_b, worse_b):
    replace = {"trise_nand_a": "1e-9", "tfall_nand_a": "1e-9", "trise_nand_b": "1e-9", "tfall_nand_b": "1e-9",
               "qdd_nand_a": nand_a, "qdd_nand_b": nand_b}
    for pin in ("a", "b"):
        replace |= {f"trise_nandcmos_{pin}": "1e-9", f"tfall_nandcmos_{pin}": "1e-9", f"qdd_nandcmos_{pin}": "-2e-12"}
    result = delay_case(tmp_path, replace=replace)
    assert result["nand2_a_edp_ratio"] == pytest.approx(-float(nand_a) / 2e-12)
    assert result["nand2_b_edp_ratio"] == pytest.approx(-float(nand_b) / 2e-12)
    assert result["nand2_edp_ratio"] == pytest.approx(1.2)
    assert result["nand2_edp_worse_b"] == worse_b


# The twin takes 1e-14 C on each edge, so the NCMOS charge in units of 1e-14 C is the ratio. The
# first two cases catch a pick of the larger ratio, the last two a pick of the smaller.
@pytest.mark.parametrize("ratio_a, ratio_b, worse_b", [
    (0.90, 1.05, 0),
    (1.05, 0.90, 1),
    (0.97, 1.08, 1),
    (1.08, 0.97, 0),
])
def test_nand2_cin_ratio_takes_the_input_further_from_one(tmp_path, ratio_a, ratio_b, worse_b):
    replace = {}
    for pin, ratio in (("a", ratio_a), ("b", ratio_b)):
        replace |= {f"q{pin}_rise_nandcmos_{pin}": "1e-14", f"q{pin}_fall_nandcmos_{pin}": "-1e-14",
                    f"q{pin}_rise_nand_{pin}": f"{ratio}e-14", f"q{pin}_fall_nand_{pin}": f"-{ratio}e-14"}
    result = delay_case(tmp_path, replace=replace)
    assert result["nand2_a_cin_ratio"] == pytest.approx(ratio_a)
    assert result["nand2_b_cin_ratio"] == pytest.approx(ratio_b)
    assert result["nand2_cin_ratio"] == pytest.approx(ratio_b if worse_b else ratio_a)
    assert result["nand2_cin_worse_b"] == worse_b


@pytest.mark.parametrize("badness", [lambda value: -value, lambda value: value, lambda value: abs(value - 1)])
def test_worse_input_pick_keeps_a_on_a_tie(badness):
    assert figures.worse({"a": 1.02, "b": 1.02}, badness) == ("a", 1.02)


@pytest.mark.parametrize("name", ["tfall_nand_a", "trise_nand_b", "t90_nandcmos_b", "rcvf_nandcmos_a",
                                  "qa_rise_nand_a", "qb_fall_nandcmos_b", "qdd_nand_b", "slewr_nandcmos_b"])
def test_missing_nand2_measure_of_either_input_fails(tmp_path, name):
    with pytest.raises(FigureError, match=name):
        delay_case(tmp_path, drop=name)


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "-inf", "-", "4.1e-10s"])
@pytest.mark.parametrize("name", ["trise_nand_b", "t90_nandcmos_a", "qb_rise_nand_b"])
def test_garbled_nand2_measure_fails(tmp_path, name, word):
    with pytest.raises(FigureError, match=name):
        delay_case(tmp_path, replace={name: word})


def test_nand2_input_without_charge_fails(tmp_path):
    with pytest.raises(FigureError, match="input charge of sf_nand2_4 on B"):
        delay_case(tmp_path, replace={"qb_rise_nand_b": "-1.68178e-14"})


# LONG NET

def test_long_net_figures_of_the_committed_run():
    result = delay_case()
    assert result["sf_inv_4_long_td_ps"] == pytest.approx((291.9059 + 280.9178) / 2, abs=0.01)
    assert result["sf_inv_4_cmos_long_td_ps"] == pytest.approx((366.2400 + 290.0639) / 2, abs=0.01)
    assert result["sf_inv_4_long_t90_ps"] == pytest.approx(641.6768, abs=0.01)
    assert result["inv_long_speedup_pct"] == pytest.approx(12.72, abs=0.01)
    assert result["inv_long_t90_ratio"] == pytest.approx(641.6768 / 871.2546, rel=1e-5)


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

def leakage(inv, cmos, stock=(1e-10, 2e-10), nand=(1e-10, 2e-10, 3e-10, 4e-10), nandcmos=(1e-10, 1e-10, 1e-10, 2e-10)):
    values = {}
    for key, pair in (("inv", inv), ("cmos", cmos), ("stock", stock)):
        values[f"idd_{key}_a0"], values[f"idd_{key}_a1"] = pair
    for key, currents in (("nand", nand), ("nandcmos", nandcmos)):
        values |= {f"idd_{key}_{state}": current for state, current in zip(figures.NAND2_STATES, currents)}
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
    assert result["inv_4_ratio"] == pytest.approx(5.5369 / 1.70816, rel=1e-4)
    assert result["sf_inv_4_a0_na"] == pytest.approx(0.420887, rel=1e-4)
    assert result["sf_nand2_4_a0b1_na"] == pytest.approx(0.465055, rel=1e-4)
    assert result["sf_nand2_4_worst_na"] == pytest.approx(0.583844, rel=1e-4)
    assert result["nand2_4_ratio"] == pytest.approx(5.83844 / 2.31134, rel=1e-4)


def test_current_back_into_the_source_fails():
    with pytest.raises(FigureError, match="returns"):
        leakage((1e-10, -1e-10), (1e-10, 1e-10))


def test_twin_without_current_fails():
    with pytest.raises(FigureError, match="sf_inv_4_cmos"):
        leakage((1e-10, 1e-10), (0.0, 0.0))


@pytest.mark.parametrize("name", ["idd_cmos_a1", "idd_nand_a1b0", "idd_nandcmos_a0b0"])
def test_missing_state_fails(tmp_path, name):
    path = log_with(tmp_path, "leakage_tt.log", drop=name)
    with pytest.raises(FigureError, match=name):
        figures.leakage(figures.read_log(path))


@pytest.mark.parametrize("nand, worst", [
    ((6e-10, 1e-10, 2e-10, 3e-10), 0.6),
    ((1e-10, 2e-10, 3e-10, 6e-10), 0.6),
    ((1e-10, 6e-10, 2e-10, 3e-10), 0.6),
])
@pytest.mark.parametrize("nandcmos", [(3e-10, 1e-10, 1e-10, 2e-10), (1e-10, 2e-10, 1e-10, 3e-10)])
def test_nand2_leakage_ratio_takes_each_worst_state(nand, worst, nandcmos):
    result = leakage((1e-10, 1e-10), (1e-10, 1e-10), nand=nand, nandcmos=nandcmos)
    assert result["sf_nand2_4_worst_na"] == pytest.approx(worst)
    assert result["sf_nand2_4_cmos_worst_na"] == pytest.approx(0.3)
    assert result["nand2_4_ratio"] == pytest.approx(2.0)
    assert result["sf_nand2_4_a1b0_na"] == pytest.approx(nand[2] * 1e9)


@pytest.mark.parametrize("key", ["nand", "nandcmos"])
def test_nand2_current_back_into_the_source_fails(key):
    with pytest.raises(FigureError, match="a0b1 returns"):
        leakage((1e-10, 1e-10), (1e-10, 1e-10), **{key: (1e-10, -1e-12, 1e-10, 1e-10)})


# RING AND LEVELS

def test_ring_of_the_committed_run():
    result = figures.ring(figures.read_log(CASES / "ring_tt.log"), VDD)
    assert result["sf_inv_4_period_ps"] == pytest.approx(2557.36, abs=0.01)
    assert result["speedup_pct"] == pytest.approx(100 * (9.107366 - 10.22944) / 9.107366, abs=1e-3)


# 1.08 V is 0.9 of the supply at tt and all of it at ss
@pytest.mark.parametrize("vdd, high", [(1.2, 0.9), (1.08, 1.0)])
def test_ring_swing_is_a_fraction_of_the_corner_supply(tmp_path, vdd, high):
    path = log_with(tmp_path, "ring_tt.log", replace={"high_inv": "1.08", "low_inv": "0.06",
                                                       "high_cmos": "1.08", "low_cmos": "-0.012"})
    result = figures.ring(figures.read_log(path), vdd)
    assert result["sf_inv_4_high_frac"] == pytest.approx(high)
    assert result["sf_inv_4_cmos_high_frac"] == pytest.approx(high)
    assert result["sf_inv_4_low_frac"] == pytest.approx(0.06 / vdd)
    assert result["sf_inv_4_cmos_low_frac"] == pytest.approx(-0.012 / vdd)


def test_ring_swing_of_the_committed_run():
    result = figures.ring(figures.read_log(CASES / "ring_tt.log"), VDD)
    assert result["sf_inv_4_high_frac"] == pytest.approx(1.150378 / VDD, rel=1e-6)
    assert result["sf_inv_4_low_frac"] == pytest.approx(3.337937e-3 / VDD, rel=1e-6)
    assert result["sf_inv_4_cmos_high_frac"] == pytest.approx(1.185679 / VDD, rel=1e-6)
    assert result["sf_inv_4_cmos_low_frac"] == pytest.approx(1.534235e-3 / VDD, rel=1e-6)


def test_faster_ncmos_ring_gives_a_positive_speedup(tmp_path):
    path = log_with(tmp_path, "ring_tt.log", replace={"period4_inv": "8e-09"})
    assert figures.ring(figures.read_log(path), VDD)["speedup_pct"] > 0


def test_ring_that_stopped_fails(tmp_path):
    path = log_with(tmp_path, "ring_tt.log", replace={"period4_cmos": "failed"})
    with pytest.raises(FigureError, match="period4_cmos"):
        figures.ring(figures.read_log(path), VDD)


def test_levels_are_fractions_of_the_corner_supply():
    result = figures.levels(figures.read_log(CASES / "levels_tt.log"), VDD)
    assert result["inv_4_high_frac"] == pytest.approx(1.1975 / VDD, abs=1e-4)
    assert result["inv_4_low_frac"] == pytest.approx(0.0018228 / VDD, rel=1e-3)
    assert figures.levels(figures.read_log(CASES / "levels_tt.log"), 1.08)["inv_4_high_frac"] > 1.1


@pytest.mark.parametrize("name", ["low_inv", "high_nand_a0b1", "high_nandcmos_a1b0", "low_nand_a1b1"])
def test_missing_level_fails(tmp_path, name):
    path = log_with(tmp_path, "levels_tt.log", drop=name)
    with pytest.raises(FigureError, match=name):
        figures.levels(figures.read_log(path), VDD)


def test_nand2_levels_of_the_committed_run():
    result = figures.levels(figures.read_log(CASES / "levels_tt.log"), VDD)
    assert result["nand2_4_cmos_high_frac"] == pytest.approx(1.19418 / VDD, rel=1e-5)
    assert result["nand2_4_cmos_a0b0_frac"] == pytest.approx(1.1971 / VDD, rel=1e-5)
    assert result["nand2_4_low_frac"] == pytest.approx(0.00284221 / VDD, rel=1e-5)
    assert result["nand2_4_a1b1_frac"] == result["nand2_4_low_frac"]


@pytest.mark.parametrize("key, name", [("nand", "nand2_4"), ("nandcmos", "nand2_4_cmos")])
@pytest.mark.parametrize("levels", [(1.10, 1.15, 1.18), (1.18, 1.10, 1.15), (1.15, 1.18, 1.10)])
def test_nand2_high_level_is_the_lowest_of_three_states(tmp_path, key, name, levels):
    states = ("a0b0", "a0b1", "a1b0")
    path = log_with(tmp_path, "levels_tt.log",
                    replace={f"high_{key}_{state}": level for state, level in zip(states, levels)})
    result = figures.levels(figures.read_log(path), VDD)
    assert result[f"{name}_high_frac"] == pytest.approx(1.10 / VDD)
    for state, level in zip(states, levels):
        assert result[f"{name}_{state}_frac"] == pytest.approx(level / VDD)


@pytest.mark.parametrize("word", ["failed", "nan", "-"])
def test_garbled_nand2_level_fails(tmp_path, word):
    path = log_with(tmp_path, "levels_tt.log", replace={"high_nandcmos_a0b1": word})
    with pytest.raises(FigureError, match="high_nandcmos_a0b1"):
        figures.levels(figures.read_log(path), VDD)


# REGISTER STATES

LEVELS_LOG = "levels_tt_registers.log"
LEAKAGE_LOG = "leakage_tt_registers.log"


def register_case(tmp_path, bench, case, **change):
    path = log_with(tmp_path, case, **change) if change else CASES / case
    return getattr(figures, f"all_{bench}")(figures.read_log(path), VDD)


def test_state_check_keeps_a_run_with_every_node_near_a_rail():
    for key, cell in (figures.REGISTERS | figures.STOCK_REGISTER).items():
        figures.check_latches(figures.read_log(CASES / LEAKAGE_LOG), VDD, key, cell, "leakage")


@pytest.mark.parametrize("bench, case, name", [
    ("levels", LEVELS_LOG, "m2_dfrbp_q1clk0"),
    ("levels", LEVELS_LOG, "sb_dfrbpcmos_q0clk1"),
    ("leakage", LEAKAGE_LOG, "sl_dfrbp_q0clk0"),
    ("leakage", LEAKAGE_LOG, "net5_dfrbpstock_q1clk1"),
])
def test_latch_node_at_mid_rail_voids_the_run(tmp_path, bench, case, name):
    with pytest.raises(FigureError, match=rf"void.*state {name.split('_')[-1]}.*between the rails \({name}\)"):
        register_case(tmp_path, bench, case, replace={name: "0.6"})


@pytest.mark.parametrize("bench, case, name", [
    ("levels", LEVELS_LOG, "m1_dfrbp_q1clk1"),
    ("levels", LEVELS_LOG, "sl_dfrbpcmos_q0clk0"),
    ("leakage", LEAKAGE_LOG, "sb_dfrbpcmos_q1clk0"),
    ("leakage", LEAKAGE_LOG, "net6_dfrbpstock_q0clk1"),
])
def test_missing_latch_node_fails(tmp_path, bench, case, name):
    with pytest.raises(FigureError, match=name):
        register_case(tmp_path, bench, case, drop=name)


# each node on the rail of the other stored value
@pytest.mark.parametrize("bench, case, name, word", [
    ("levels", LEVELS_LOG, "sl_dfrbp_q1clk0", "1.2"),
    ("levels", LEVELS_LOG, "m1_dfrbpcmos_q1clk0", "1.19"),
    ("leakage", LEAKAGE_LOG, "m2_dfrbp_q1clk1", "0"),
    ("leakage", LEAKAGE_LOG, "net2_dfrbpstock_q0clk0", "1e-3"),
])
def test_latch_node_on_the_wrong_rail_fails(tmp_path, bench, case, name, word):
    with pytest.raises(FigureError, match=rf"wrong rail.*\({name}\)"):
        register_case(tmp_path, bench, case, replace={name: word})


@pytest.mark.parametrize("bench, case", [("levels", LEVELS_LOG), ("leakage", LEAKAGE_LOG)])
@pytest.mark.parametrize("name, fraction, kept", [
    ("m1_dfrbp_q1clk0", 0.099, True), ("m1_dfrbp_q1clk0", 0.101, False),
    ("m2_dfrbpcmos_q1clk1", 0.901, True), ("m2_dfrbpcmos_q1clk1", 0.899, False),
])
def test_latch_node_just_inside_and_just_past_the_margin(tmp_path, bench, case, name, fraction, kept):
    replace = {name: f"{fraction * VDD:.6g}"}
    if kept:
        register_case(tmp_path, bench, case, replace=replace)
    else:
        with pytest.raises(FigureError, match="between the rails"):
            register_case(tmp_path, bench, case, replace=replace)


@pytest.mark.parametrize("word", ["failed", "nan", "-"])
def test_garbled_latch_node_fails(tmp_path, word):
    with pytest.raises(FigureError, match="sl_dfrbp_q1clk1"):
        register_case(tmp_path, "levels", LEVELS_LOG, replace={"sl_dfrbp_q1clk1": word})


# REGISTER LEVELS

def test_register_levels_of_the_committed_run():
    result = register_case(None, "levels", LEVELS_LOG)
    assert result["dfrbp_4_high_frac"] == pytest.approx(1.198215 / VDD, rel=1e-6)
    assert result["dfrbp_4_low_frac"] == pytest.approx(4.021746e-4 / VDD, rel=1e-6)
    assert result["dfrbp_4_cmos_high_frac"] == pytest.approx(1.199033 / VDD, rel=1e-6)
    assert result["dfrbp_4_cmos_q0clk1_frac"] == pytest.approx(4.843586e-4 / VDD, rel=1e-6)
    assert result["inv_4_high_frac"] == pytest.approx(1.197437 / VDD, rel=1e-6)


@pytest.mark.parametrize("key, name", [("dfrbp", "dfrbp_4"), ("dfrbpcmos", "dfrbp_4_cmos")])
@pytest.mark.parametrize("highs, lows", [((1.10, 1.18), (0.05, 0.02)), ((1.18, 1.10), (0.02, 0.05))])
def test_register_levels_take_the_worst_state(tmp_path, key, name, highs, lows):
    replace = {f"high_{key}_{state}": level for state, level in zip(figures.REGISTER_HIGH, highs)}
    replace |= {f"low_{key}_{state}": level for state, level in zip(figures.REGISTER_LOW, lows)}
    result = register_case(tmp_path, "levels", LEVELS_LOG, replace=replace)
    assert result[f"{name}_high_frac"] == pytest.approx(1.10 / VDD)
    assert result[f"{name}_low_frac"] == pytest.approx(0.05 / VDD)
    for state, level in zip(figures.REGISTER_HIGH + figures.REGISTER_LOW, highs + lows):
        assert result[f"{name}_{state}_frac"] == pytest.approx(level / VDD)


@pytest.mark.parametrize("name", ["high_dfrbp_q1clk0", "low_dfrbp_q0clk1", "high_dfrbpcmos_q1clk1",
                                  "low_dfrbpcmos_q0clk0"])
def test_missing_register_level_fails(tmp_path, name):
    with pytest.raises(FigureError, match=name):
        register_case(tmp_path, "levels", LEVELS_LOG, drop=name)


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "-", "1.19V"])
def test_garbled_register_level_fails(tmp_path, word):
    with pytest.raises(FigureError, match="low_dfrbpcmos_q0clk1"):
        register_case(tmp_path, "levels", LEVELS_LOG, replace={"low_dfrbpcmos_q0clk1": word})


def test_levels_bench_refuses_a_log_without_registers():
    with pytest.raises(FigureError, match="no value for m2_dfrbp_q1clk1"):
        figures.all_levels(figures.read_log(CASES / "levels_tt.log"), VDD)


# REGISTER LEAKAGE

def test_register_leakage_of_the_committed_run():
    result = register_case(None, "leakage", LEAKAGE_LOG)
    assert result["sf_dfrbp_4_q0clk1_na"] == pytest.approx(5.845059, rel=1e-6)
    assert result["sf_dfrbp_4_worst_na"] == pytest.approx(5.875822, rel=1e-6)
    assert result["sf_dfrbp_4_cmos_worst_na"] == pytest.approx(2.170925, rel=1e-6)
    assert result["sg13g2_dfrbp_1_q1clk0_na"] == pytest.approx(0.4365716, rel=1e-6)
    assert result["sg13g2_dfrbp_1_worst_na"] == pytest.approx(0.4365716, rel=1e-6)
    assert result["dfrbp_4_ratio"] == pytest.approx(5.875822 / 2.170925, rel=1e-6)
    assert result["dfrbp_4_stock_ratio"] == pytest.approx(5.875822 / 0.4365716, rel=1e-6)
    assert result["inv_4_ratio"] == pytest.approx(5.466560 / 1.591551, rel=1e-5)


# the worst state first, last and in between, for each register
@pytest.mark.parametrize("currents", [(6e-9, 1e-9, 2e-9, 3e-9), (1e-9, 2e-9, 3e-9, 6e-9), (2e-9, 6e-9, 1e-9, 3e-9)])
@pytest.mark.parametrize("key, cell", [("dfrbp", "sf_dfrbp_4"), ("dfrbpcmos", "sf_dfrbp_4_cmos"),
                                       ("dfrbpstock", "sg13g2_dfrbp_1")])
def test_register_leakage_takes_the_worst_state(tmp_path, currents, key, cell):
    replace = {f"idd_{key}_{state}": current for state, current in zip(figures.REGISTER_STATES, currents)}
    result = register_case(tmp_path, "leakage", LEAKAGE_LOG, replace=replace)
    assert result[f"{cell}_worst_na"] == pytest.approx(6.0)
    for state, current in zip(figures.REGISTER_STATES, currents):
        assert result[f"{cell}_{state}_na"] == pytest.approx(current * 1e9)
    others = {"dfrbp": 5.875822, "dfrbpcmos": 2.170925, "dfrbpstock": 0.4365716} | {key: 6.0}
    assert result["dfrbp_4_ratio"] == pytest.approx(others["dfrbp"] / others["dfrbpcmos"], rel=1e-6)
    assert result["dfrbp_4_stock_ratio"] == pytest.approx(others["dfrbp"] / others["dfrbpstock"], rel=1e-6)


@pytest.mark.parametrize("name", ["idd_dfrbp_q1clk0", "idd_dfrbpcmos_q0clk1", "idd_dfrbpstock_q0clk0"])
def test_missing_register_current_fails(tmp_path, name):
    with pytest.raises(FigureError, match=name):
        register_case(tmp_path, "leakage", LEAKAGE_LOG, drop=name)


@pytest.mark.parametrize("word", ["failed", "nan", "-inf", "-", "5.4nA"])
def test_garbled_register_current_fails(tmp_path, word):
    with pytest.raises(FigureError, match="idd_dfrbp_q0clk1"):
        register_case(tmp_path, "leakage", LEAKAGE_LOG, replace={"idd_dfrbp_q0clk1": word})


def test_register_current_back_into_the_source_fails(tmp_path):
    with pytest.raises(FigureError, match="sg13g2_dfrbp_1 in state q1clk1 returns"):
        register_case(tmp_path, "leakage", LEAKAGE_LOG, replace={"idd_dfrbpstock_q1clk1": "-1e-12"})


def test_leakage_bench_refuses_a_log_without_registers():
    with pytest.raises(FigureError, match="no value for m2_dfrbp_q1clk1"):
        figures.all_leakage(figures.read_log(CASES / "leakage_tt.log"), VDD)


# COMMAND

def test_command_prints_the_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["delay", "--log", str(CASES / "delay_tt_1p.log")]) == 0
    out = capsys.readouterr().out
    assert "inv_speedup_pct = 34.9" in out
    assert "inv_edp_ratio = " in out
    assert "nand2_speedup_pct = 37.12" in out
    assert "nand2_speedup_worse_b = 1\n" in out


def test_command_prints_the_register_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["leakage", "--log", str(CASES / LEAKAGE_LOG)]) == 0
    out = capsys.readouterr().out
    assert "inv_4_ratio = " in out
    assert "dfrbp_4_ratio = 2.706" in out
    assert "sg13g2_dfrbp_1_q0clk0_na = " in out


def test_command_names_the_node_and_state_of_a_void_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    path = log_with(tmp_path, LEVELS_LOG, replace={"sb_dfrbpcmos_q1clk0": "0.55"})
    assert figures.main(["levels", "--log", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sf_dfrbp_4_cmos in state q1clk0 has latch node sb" in captured.err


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


# The twin's edges at 1.0 pF and tt as tests/hand/test_hand.py estimates them from its devices alone,
# taken at TWIN_COMMIT: 1 pF plus the 9.92 fF of the extracted Y, charged over half the supply by the
# average current of XMPP (0.849972 mA) or XMPD (1.19943 mA). A log of another commit is refused,
# because these figures must then be taken again.
TWIN_LOG = CASES / "delay_tt_1p_extracted.log"
TWIN_COMMIT = "be44334"
TWIN_LOAD = 1e-12 + 9.921312e-15  # F
TWIN_HAND_RISE_PS = TWIN_LOAD * VDD / 2 / 0.849972e-3 * 1e12
TWIN_HAND_FALL_PS = TWIN_LOAD * VDD / 2 / 1.19943e-3 * 1e12


def twin_edges(path=TWIN_LOG):
    values = figures.read_log(path)
    first = Path(path).read_text(errors="replace").splitlines()[:1]
    if not first or not re.search(rf"\b{TWIN_COMMIT}\b", first[0]):
        raise FigureError(f"{path} does not say that {TWIN_COMMIT} made it, the commit of the hand figures")
    result = figures.delay(values, VDD)
    return result["sf_inv_4_cmos_trise_ps"], result["sf_inv_4_cmos_tfall_ps"]


def test_edge_check_passes_the_committed_twin():
    hand.check_edges(*twin_edges(), TWIN_HAND_RISE_PS, TWIN_HAND_FALL_PS)


def test_edge_check_catches_swapped_rise_and_fall():
    trise, tfall = twin_edges()
    with pytest.raises(hand.HandError):
        hand.check_edges(tfall, trise, TWIN_HAND_RISE_PS, TWIN_HAND_FALL_PS)


def test_missing_twin_log_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        twin_edges(tmp_path / "delay_tt_1p_extracted.log")


@pytest.mark.parametrize("change, name", [({"replace": {"trise_cmos": "failed"}}, "trise_cmos"),
                                          ({"drop": "tfall_cmos"}, "tfall_cmos"),
                                          ({"replace": {"qdd_cmos": "-"}}, "qdd_cmos")])
def test_garbled_twin_log_fails(tmp_path, change, name):
    with pytest.raises(FigureError, match=name):
        twin_edges(log_with(tmp_path, "delay_tt_1p_extracted.log", **change))


@pytest.mark.parametrize("first", ["", "* extracted run of benches/delay.sp at tt, 1 pF, at be44335"])
def test_twin_log_of_another_commit_fails(tmp_path, first):
    lines = TWIN_LOG.read_text().splitlines()
    path = tmp_path / "delay_tt_1p_extracted.log"
    path.write_text("\n".join([first] + lines[1:]) + "\n")
    with pytest.raises(FigureError, match=TWIN_COMMIT):
        twin_edges(path)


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


# REGISTER HAND CHECKS

def test_register_state_names_are_read():
    assert hand.stored_and_clock("q0clk1") == (0, 1)
    for word in ("q2clk0", "q1clk", "nokit"):
        with pytest.raises(hand.HandError, match=word):
            hand.stored_and_clock(word)


@pytest.mark.parametrize("state", figures.REGISTER_STATES)
def test_twin_levels_cover_every_net_of_the_schematic(state):
    stored, clock = hand.stored_and_clock(state)
    lines = hand.bias_lines("sf_dfrbp_4_cmos", hand.schematic_devices("sf_dfrbp_4_cmos"),
                            hand.twin_levels(stored, clock), {"XMPP": "output", "XMPD": "output"})
    nodes = {line.split()[0]: line.split()[1:5] for line in lines}
    assert nodes["XMPD"] == (["vdd_output", "0", "0", "0"] if stored else ["0", "vdd_output", "0", "0"])
    assert nodes["XTM_N"][1] == ("vdd_core" if not clock else "0")
    assert nodes["XSS_N"][1] == nodes["XQN_N"][1] == ("vdd_core" if stored else "0")
    assert nodes["XDI_NB"][:3] == ["free_dia", "inputs", "0"]
    assert nodes["XIS_NA"][2] == nodes["XIS_NB"][0] == "free_isa"
    assert nodes["XKS_NA"][2] == nodes["XKS_NB"][0] == "free_ksb"


# the hand map of the twin against its latch nodes in the committed run
@pytest.mark.parametrize("state", figures.REGISTER_STATES)
def test_twin_levels_agree_with_the_committed_run(state):
    values = figures.read_log(CASES / LEAKAGE_LOG)
    levels = hand.twin_levels(*hand.stored_and_clock(state))
    for node in figures.LATCH_NODES["dfrbpcmos"]:
        assert values[f"{node}_dfrbpcmos_{state}"] == pytest.approx(levels[node] * VDD, abs=0.01 * VDD)


def test_twin_net_without_a_level_fails():
    levels = hand.twin_levels(1, 0)
    del levels["sb"]
    with pytest.raises(hand.HandError, match="net sb of"):
        hand.bias_lines("sf_dfrbp_4_cmos", hand.schematic_devices("sf_dfrbp_4_cmos"), levels, {})


@pytest.mark.parametrize("net", ["dia", "isa", "ksp"])
def test_stack_net_held_to_no_level_fails(net):
    with pytest.raises(hand.HandError, match=f"net {net} of"):
        hand.bias_lines("sf_dfrbp_4_cmos", hand.schematic_devices("sf_dfrbp_4_cmos"), hand.twin_levels(0, 1), {},
                        floating=hand.STACK_NETS - {net})


# Three points of a made-up hazard run. arr0 and ret1 move D at the same offsets, as in the bench,
# and the worst point of each lies at -50 ps, so the offset alone cannot name the way.
def hazard_point_case(worst_way, worst=0.03, second=0.01):
    raw, figures = {}, {}
    for k, offset in enumerate((-100, -50, 10), start=1):
        raw[f"tclk_dfrbp_{k}"] = 6.58e-9
        for way in timing.WAYS:
            shift = 0 if way in ("arr0", "ret1") else 1
            raw[f"tmove_{way}_dfrbp_{k}"] = 6.58e-9 + (offset + shift) * 1e-12
    for way in timing.WAYS:
        figures[f"dfrbp_4_{way}_excursion_frac"], figures[f"dfrbp_4_{way}_excursion_at_ps"] = 0.001, -99.0
    figures |= {"dfrbp_4_arr0_excursion_frac": second, "dfrbp_4_arr0_excursion_at_ps": -50.0,
                "dfrbp_4_ret1_excursion_frac": second, "dfrbp_4_ret1_excursion_at_ps": -50.0,
                f"dfrbp_4_{worst_way}_excursion_frac": worst,
                "dfrbp_4_excursion_frac": worst, "dfrbp_4_excursion_at_ps": -50.0}
    return figures, raw


@pytest.mark.parametrize("way", ["arr0", "ret1"])
def test_worst_hazard_point_takes_the_way_of_the_worst(way):
    assert hand.worst_hazard_point(*hazard_point_case(way), 3) == (way, 2)


@pytest.mark.parametrize("shift, found", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_worst_hazard_point_within_a_hundredth_of_a_picosecond(shift, found):
    figures, raw = hazard_point_case("arr0")
    raw["tmove_arr0_dfrbp_2"] += shift * 1e-12
    if found:
        assert hand.worst_hazard_point(figures, raw, 3) == ("arr0", 2)
    else:
        with pytest.raises(hand.HandError, match="names 0 points"):
            hand.worst_hazard_point(figures, raw, 3)


def test_worst_hazard_point_of_two_equal_ways_fails():
    with pytest.raises(hand.HandError, match="names 2 points"):
        hand.worst_hazard_point(*hazard_point_case("arr0", second=0.03), 3)


def test_worst_hazard_point_at_no_printed_offset_fails():
    figures, raw = hazard_point_case("ret1")
    figures["dfrbp_4_excursion_at_ps"] = figures["dfrbp_4_ret1_excursion_at_ps"] = -60.0
    with pytest.raises(hand.HandError, match="names 0 points"):
        hand.worst_hazard_point(figures, raw, 3)


@pytest.mark.parametrize("name", ["dfrbp_4_rem_excursion_at_ps", "tmove_ret1_dfrbp_3", "tclk_dfrbp_2"])
def test_worst_hazard_point_without_a_value_fails(name):
    figures, raw = hazard_point_case("arr0")
    (figures if name in figures else raw).pop(name)
    with pytest.raises(hand.HandError, match=name):
        hand.worst_hazard_point(figures, raw, 3)


def test_worst_hazard_point_of_a_garbled_time_fails():
    figures, raw = hazard_point_case("arr0")
    raw["tclk_dfrbp_2"] = float("nan")
    with pytest.raises(hand.HandError, match="tclk_dfrbp_2"):
        hand.worst_hazard_point(figures, raw, 3)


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
