"""Hand checks of the register timing benches on the runs of `signoff run`, at tt and 1 pF unless
a test says otherwise: the locked ratios from the printed delays, a second simulation of the clk2q
and hazard decks that writes waveforms read here, CLK to S and the kit pairs from decks of their
own, a finer bisection of the setup deck, the pin capacitances against gate area and wiring, and
the hazard rows of both registers."""
import re
import shutil
import sys

import pytest

import hand
from hand import HandError, HandMiss, value, within

sys.path.insert(0, str(hand.ROOT))
from benches import timing  # noqa: E402

CORNER = "tt"
VDD = hand.CORNERS[CORNER]["vdd"]
KEYS = {"dfrbp": "sf_dfrbp_4", "dfrbpcmos": "sf_dfrbp_4_cmos", "dfrbpstock": "sg13g2_dfrbp_1"}


@pytest.fixture(scope="module")
def clk2q():
    folder = hand.run_folder("clk2q", f"{CORNER}_cload_1p")
    figures, raw = hand.printed(folder)
    return folder, figures, raw


def rerun(folder, work, control=None, edits=(), repeats=()):
    """The sign-off deck of a run folder, run again in work: with each (old, new) of edits made to
    its text, and its .control block replaced by control unless that is None."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    text = (folder / "run.sp").read_text()
    for old, new in edits:
        if old not in text:
            raise HandError(f"{folder / 'run.sp'} has no line {old!r}")
        text = text.replace(old, new)
    if control is not None:
        text = "\n".join([text[:text.index(".control")].rstrip(), ".control", *control, ".endc"])
    lines = text.splitlines()[1:]  # ngspice_deck writes its own title and .end
    if lines and lines[-1].strip() == ".end":
        lines = lines[:-1]
    return hand.ngspice_deck(work, "second run of a sign-off deck", lines, repeats)


# CLK TO Q: THE LOCKED RATIOS FROM THE PRINTED DELAYS

def test_printed_delays_against_the_edges(clk2q):
    _, figures, raw = clk2q
    for key, cell in KEYS.items():
        rise = (value(raw, f"tqr_{key}") - value(raw, f"tclk1_{key}")) * 1e12
        fall = (value(raw, f"tqf_{key}") - value(raw, f"tclk2_{key}")) * 1e12
        hand.check_edges(value(figures, f"{cell}_trise_ps"), value(figures, f"{cell}_tfall_ps"), rise, fall,
                         edge_tolerance=1e-4, ratio_tolerance=1e-4)


def test_speedup_and_stock_ratio_from_the_printed_delays(clk2q):
    _, figures, _ = clk2q
    ours, twin, stock = (value(figures, f"{cell}_td_ps") for cell in KEYS.values())
    within(value(figures, "speedup_pct"), 100 * (twin - ours) / twin, 1e-4, "speed-up over the twin")
    within(value(figures, "stock_ratio"), ours / stock, 1e-4, "CLK to Q over sg13g2_dfrbp_1's")
    within(value(figures, "t90_ratio"), value(figures, "sf_dfrbp_4_t90_ps") / value(figures, "sf_dfrbp_4_cmos_t90_ps"),
           1e-4, "t90 over the twin's")


# CLK TO Q: A SECOND RUN OF THE SAME DECK, READ FROM ITS WAVEFORMS

@pytest.fixture(scope="module")
def waves(clk2q, tmp_path_factory):
    folder, _, _ = clk2q
    work = tmp_path_factory.mktemp("clk2q_waves")
    vectors = []
    for key in KEYS:
        vectors += [f"v(clk_{key})", f"v(q_{key})", f"v(rb_{key})", f"i(v{key})"]
    vectors.append("v(xdfrbp.G)")
    text = (folder / "run.sp").read_text()
    tran = re.search(r"^tran .*$", text, re.M)
    if not tran:
        raise HandError(f"{folder / 'run.sp'} has no tran line")
    rerun(folder, work, ["set num_threads=1", "option method=gear", tran.group(0),
                         "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(vectors)}"])
    return hand.waveform(work / "waves.txt")


def charge(times, current, start, stop):
    """The integral of current over start to stop, by the trapezoid rule on the points inside."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at = lambda t: current[index - 1] + (current[index] - current[index - 1]) * (t - times[index - 1]) / span
        total += (at(left) + at(right)) / 2 * (right - left)
    return total


@pytest.mark.parametrize("key", list(KEYS))
def test_energy_per_cycle_against_the_supply_charge(clk2q, waves, key):
    _, figures, _ = clk2q
    times = waves["time"]
    # the bench's output cycle: 4 to 44 ns, CLK rising at 5 and 25 ns with D = 1 and then 0
    energy = -charge(times, waves[f"i(v{key})"], 4e-9, 44e-9) * VDD * 1e12
    within(value(figures, f"{KEYS[key]}_energy_pj"), energy, 0.01, f"energy per cycle of {KEYS[key]}")
    idle = -charge(times, waves[f"i(v{key})"], 64e-9, 84e-9) * VDD * 1e15
    within(value(figures, f"{KEYS[key]}_idle_q1_fj"), idle, 0.01, f"idle energy with Q = 1 of {KEYS[key]}")


@pytest.mark.parametrize("key", list(KEYS))
def test_delays_from_the_waveforms(clk2q, waves, key):
    _, figures, _ = clk2q
    times, clk, q = waves["time"], waves[f"v(clk_{key})"], waves[f"v(q_{key})"]
    edge1 = hand.crossing(times, clk, VDD / 2, True)
    edge2 = hand.crossing(times, clk, VDD / 2, True, edge1 + 1e-9)
    rise = hand.crossing(times, q, VDD / 2, True, edge1) - edge1
    fall = hand.crossing(times, q, VDD / 2, False, edge2) - edge2
    t90 = hand.crossing(times, q, 0.9 * VDD, True, edge1) - edge1
    cell = KEYS[key]
    hand.check_edges(value(figures, f"{cell}_trise_ps"), value(figures, f"{cell}_tfall_ps"), rise * 1e12,
                     fall * 1e12, edge_tolerance=0.01, ratio_tolerance=0.01)
    within(value(figures, f"{cell}_t90_ps"), t90 * 1e12, 0.01, f"t90 of {cell}")


@pytest.mark.parametrize("key", ["dfrbp", "dfrbpcmos"])
def test_clear_delays_from_the_waveforms(clk2q, waves, key):
    _, figures, _ = clk2q
    times, rb, q = waves["time"], waves[f"v(rb_{key})"], waves[f"v(q_{key})"]
    cell = timing.name(KEYS[key])
    for phase, start in (("clkhigh", 120e-9), ("clklow", 150e-9)):
        assert_at = hand.crossing(times, rb, VDD / 2, False, start)
        cleared = hand.crossing(times, q, 0.1 * VDD, False, start)
        within(value(figures, f"{cell}_clear_{phase}_ps"), (cleared - assert_at) * 1e12, 0.01,
               f"clear delay of {cell} with {phase}")
    if key == "dfrbp":
        assert_at = hand.crossing(times, rb, VDD / 2, False, 120e-9)
        g_fall = hand.crossing(times, waves["v(xdfrbp.G)"], VDD / 2, False, 127.9e-9)
        within(value(figures, "dfrbp_4_g_lag_ps"), (g_fall - assert_at) * 1e12, 0.01, "lag of G after RESET_B")


# PIN CAPACITANCE AGAINST GATE AREA AND WIRING

# The gates on CLK and RESET_B are small, so the pin's extracted wiring is as large as their oxide
# capacitance and is added to it.
@pytest.mark.parametrize("cell", ["sf_dfrbp_4", "sf_dfrbp_4_cmos"])
@pytest.mark.parametrize("pin, figure", [("CLK", "clk_cin_ff"), ("RESET_B", "reset_cin_ff")])
def test_pin_capacitance_against_gate_area_and_wiring(clk2q, cell, pin, figure):
    folder, figures, _ = clk2q
    gate = hand.gate_capacitance(hand.schematic_devices(cell), pin, CORNER)
    wiring = hand.net_capacitance(folder / "cells.spice", cell, pin)
    within(value(figures, f"{cell}_{figure}"), (gate + wiring) * 1e15, 0.25, f"{pin} capacitance of {cell}")


# SETUP: A FINER BISECTION OF THE SAME DECK

def test_setup_of_the_twin_against_a_finer_bisection(tmp_path):
    folder = hand.run_folder("setup", f"{CORNER}_cload_1p")
    figures, raw = hand.printed(folder, timing.REPEATS["setup"])
    coarse = value(figures, "dfrbp_4_cmos_setup_ps")
    step = value(figures, "dfrbp_4_cmos_setup_step_ps")
    edge = "r" if value(figures, "dfrbp_4_cmos_setup_rise_ps") >= value(figures, "dfrbp_4_cmos_setup_fall_ps") else "f"
    # the same deck, its bracket narrowed to 16 ps around the twin's passing offset at the sources,
    # halved 8 times instead of 10
    centre = value(raw, f"hi_{edge}_dfrbpcmos")
    edits = (("let lo = -0.2e-9", f"let lo = {centre - 8e-12:.6e}"),
             ("let hi = 1.5e-9", f"let hi = {centre + 8e-12:.6e}"), ("let steps = 10", "let steps = 8"))
    found = rerun(folder, tmp_path / "setup_fine", edits=edits, repeats=timing.REPEATS["setup"])
    passed = value(found, f"pass_{edge}_dfrbpcmos")
    if not 1 <= passed <= 7:
        raise HandError(f"the finer search passed {passed:g} of 8 trials, so its bracket missed the edge")
    fine = value(found, f"setup_{edge}_dfrbpcmos") * 1e12
    # Two steps of the coarse search: each trial's delay is read on its own time steps, which moves
    # the edge between the two searches by a fraction of a picosecond (0.2 ps on 3c479db).
    if abs(fine - coarse) > 2 * step:
        raise HandMiss(f"setup of the twin {coarse:.2f} ps against {fine:.2f} ps from the finer bisection")


# HAZARDS: THE WORST POINT RUN AGAIN, AND THE ROWS

def test_worst_hazard_point_from_its_waveform(tmp_path):
    folder = hand.run_folder("hazard", f"{CORNER}_cload_1p")
    figures, raw = hand.printed(folder)
    text = (folder / "run.sp").read_text()
    listed = re.search(r"^foreach t (.*)$", text, re.M)
    if not listed:
        raise HandError(f"{folder / 'run.sp'} has no list of tau")
    taus = listed.group(1).split()
    way, k = hand.worst_hazard_point(figures, raw, len(taus))
    control = ["set num_threads=1", "option method=gear", f"alterparam tau = {taus[k - 1]}", "reset",
               "tran 5p 11.4n 0 20p", "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt v(q_{way}_dfrbp)"]
    work = tmp_path / "hazard_point"
    rerun(folder, work, control)
    wave = hand.waveform(work / "wave.txt")
    window = [v for t, v in zip(wave["time"], wave[f"v(q_{way}_dfrbp)"]) if 5.5e-9 <= t <= 11.3e-9]
    q0 = timing.WAYS[way]
    excursion = max(window) / VDD if q0 == 0 else 1 - min(window) / VDD
    within(value(figures, "dfrbp_4_excursion_frac"), excursion, 0.02, f"Q excursion of sf_dfrbp_4, {way} point {k}")


def hazard_runs(bench, loads):
    runs = {}
    for corner in hand.CORNERS:
        for load in loads:
            figures, _ = hand.printed(hand.run_folder(bench, f"{corner}_cload_{load}"))
            runs[f"{bench}/{corner}_cload_{load}"] = figures
    return runs


@pytest.mark.parametrize("bench, figure, loads", [
    ("hazard", "dfrbp_4_excursion_frac", ("0.01p", "1p")),
    ("hazard", "dfrbp_4_cmos_excursion_frac", ("0.01p", "1p")),
    ("falling", "dfrbp_4_excursion_frac", ("0.01p",)),
    ("falling", "dfrbp_4_cmos_excursion_frac", ("0.01p",)),
])
def test_register_holds_q(bench, figure, loads):
    where, worst = timing.worst(hazard_runs(bench, loads), figure, least=False)
    if not timing.holds(worst):
        raise HandMiss(f"{figure} is {worst:.3f} of VDD at {where}")


# CLK TO S AND THE KIT PAIRS, EACH FROM A DECK OF ITS OWN

# Every pin is driven through two sg13g2_inv_1, as in the bench, on a shorter timeline: RESET_B low
# from 0.5 to 2 ns, CLK rising at 4 ns with D = 1 and at 14 ns with D = 0, 1 pF on every output.
OWN_SOURCES = ["vdd vdd 0 {vdd}", "vclk clk 0 pulse(0 {vdd} 4n 30p 30p 4.97n 10n)",
               "vd d 0 pwl(0 {vdd} 10.5n {vdd} 10.53n 0)", "vrb rb 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2n 0 2.03n {vdd})"]


def driven(key):
    lines = []
    for pin in ("clk", "d", "rb"):
        lines += [f"x{pin}1_{key} {pin}1_{key} {pin} vdd 0 sg13g2_inv_1",
                  f"x{pin}2_{key} {pin}_{key} {pin}1_{key} vdd 0 sg13g2_inv_1"]
    return lines


def waves_control(vectors):
    return [".control", "set num_threads=1", "option method=gear", "tran 5p 20n 0 25p", "set wr_singlescale",
            "set wr_vecnames", f"wrdata waves.txt {' '.join(vectors)}", ".endc"]


def two_edges(waves, clock, node, first_rising):
    """Delays from the two rising CLK edges to the first and second edge of node, in ps."""
    times = waves["time"]
    edge1 = hand.crossing(times, waves[clock], VDD / 2, True, 3e-9)
    edge2 = hand.crossing(times, waves[clock], VDD / 2, True, edge1 + 1e-9)
    first = hand.crossing(times, waves[node], VDD / 2, first_rising, edge1) - edge1
    second = hand.crossing(times, waves[node], VDD / 2, not first_rising, edge2) - edge2
    return first * 1e12, second * 1e12


@pytest.fixture(scope="module")
def own_clk2s(clk2q, tmp_path_factory):
    folder, _, _ = clk2q
    work = tmp_path_factory.mktemp("clk2s")
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    lines = [*hand.bench_header(folder), ".include cells.spice", *OWN_SOURCES]
    vectors = []
    for key, cell in timing.REGISTERS.items():
        lines += [*driven(key), f"x{key} clk_{key} d_{key} rb_{key} q_{key} qn_{key} vdd 0 {cell}", f"cl_{key} q_{key} 0 1p"]
        vectors += [f"v(clk_{key})", f"v(x{key}.S)"]
    hand.ngspice_deck(work, "CLK to S of the extracted registers", [*lines, *waves_control(vectors)])
    return hand.waveform(work / "waves.txt")


@pytest.mark.parametrize("key", list(timing.REGISTERS))
def test_clk2s_against_an_own_deck(clk2q, own_clk2s, key):
    _, figures, _ = clk2q
    fall, rise = two_edges(own_clk2s, f"v(clk_{key})", f"v(x{key}.S)", False)
    cell = timing.name(timing.REGISTERS[key])
    # On 24bfddb the two decks agreed within 0.6 percent on each edge and 0.3 percent on rise over
    # fall. S of the twin rises in 0.993 of its fall time, so a swap moves that ratio by only 1.2
    # percent, and the ratio is held to 1 percent.
    hand.check_edges(value(figures, f"{cell}_clk2s_rise_ps"), value(figures, f"{cell}_clk2s_fall_ps"), rise, fall,
                     edge_tolerance=0.02, ratio_tolerance=0.01)


@pytest.fixture(scope="module")
def own_pairs(tmp_path_factory):
    work = tmp_path_factory.mktemp("kit_pairs")
    lines = [f".param vdd={VDD}", f".include {hand.kit.path('stdcell_spice')}", *OWN_SOURCES]
    vectors = []
    for key, (flop, buffer) in timing.PAIRS.items():
        lines += [*driven(key), f"x{key} qflop_{key} qn_{key} clk_{key} d_{key} rb_{key} vdd 0 {flop}",
                  f"xbuf_{key} q_{key} qflop_{key} vdd 0 {buffer}", f"cl_{key} q_{key} 0 1p"]
        vectors += [f"v(clk_{key})", f"v(q_{key})"]
    hand.ngspice(work, "kit pairs from the kit's schematic netlists", [*lines, *waves_control(vectors)], CORNER)
    return hand.waveform(work / "waves.txt")


@pytest.mark.parametrize("key", list(timing.PAIRS))
def test_kit_pair_against_an_own_deck(clk2q, own_pairs, key):
    _, figures, _ = clk2q
    rise, fall = two_edges(own_pairs, f"v(clk_{key})", f"v(q_{key})", True)
    pair = timing.pair_name(key)
    hand.check_edges(value(figures, f"{pair}_trise_ps"), value(figures, f"{pair}_tfall_ps"), rise, fall,
                     edge_tolerance=0.02, ratio_tolerance=0.02)
