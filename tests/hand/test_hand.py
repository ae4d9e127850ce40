import subprocess
import sys

import pytest

import hand
from hand import HandError, value, within

sys.path.insert(0, str(hand.ROOT / "tests"))
from deckcount import check_deck  # noqa: E402

CORNER = "tt"
VDD = hand.CORNERS[CORNER]["vdd"]
CLOAD = 1e-12
CELLS = (("inv", "sf_inv_4"), ("cmos", "sf_inv_4_cmos"))


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("hand")


@pytest.fixture(scope="module")
def delay():
    folder = hand.run_folder("delay", f"{CORNER}_cload_1p")
    figures, raw = hand.printed(folder)
    return folder, figures, raw


@pytest.fixture(scope="module")
def twin_devices(work):
    devices = hand.schematic_devices("sf_inv_4_cmos")
    return {name: hand.device_figures(devices[name], CORNER, work / f"cmos_{name}") for name in ("XMPP", "XMPD")}


@pytest.fixture(scope="module")
def ncmos_devices(work):
    devices = hand.schematic_devices("sf_inv_4")
    return {name: hand.device_figures(devices[name], CORNER, work / f"inv_{name}") for name in ("XMPP", "XMPD")}


# DELAY

def test_speedup_and_t90_ratio_from_printed_delays(delay):
    _, figures, raw = delay
    average = {}
    for cell, key in (("sf_inv_4", "inv"), ("sf_inv_4_cmos", "cmos"), ("sg13g2_inv_4", "stock")):
        rise, fall = value(raw, f"trise_{key}") * 1e12, value(raw, f"tfall_{key}") * 1e12
        assert value(figures, f"{cell}_trise_ps") == pytest.approx(rise, rel=1e-4)
        assert value(figures, f"{cell}_tfall_ps") == pytest.approx(fall, rel=1e-4)
        average[key] = (rise + fall) / 2
    speedup = 100 * (average["cmos"] - average["inv"]) / average["cmos"]
    stock = 100 * (average["stock"] - average["inv"]) / average["stock"]
    ratio = value(raw, "t90_inv") / value(raw, "t90_cmos")
    assert value(figures, "inv_speedup_pct") == pytest.approx(speedup, abs=0.01)
    assert value(figures, "inv_stock_speedup_pct") == pytest.approx(stock, abs=0.01)
    assert value(figures, "inv_t90_ratio") == pytest.approx(ratio, rel=1e-4)


def test_nand2_speedup_and_t90_ratio_from_printed_delays(delay):
    _, figures, raw = delay
    speedup, ratio = {}, {}
    for pin in ("a", "b"):
        average = {key: (value(raw, f"trise_{key}_{pin}") + value(raw, f"tfall_{key}_{pin}")) / 2
                   for key in ("nand", "nandcmos")}
        speedup[pin] = 100 * (average["nandcmos"] - average["nand"]) / average["nandcmos"]
        ratio[pin] = value(raw, f"t90_nand_{pin}") / value(raw, f"t90_nandcmos_{pin}")
        assert value(figures, f"nand2_{pin}_speedup_pct") == pytest.approx(speedup[pin], abs=0.01)
        assert value(figures, f"nand2_{pin}_t90_ratio") == pytest.approx(ratio[pin], rel=1e-4)

    # worse input
    slower = min(speedup, key=speedup.get)
    later = max(ratio, key=ratio.get)
    assert value(figures, "nand2_speedup_pct") == pytest.approx(speedup[slower], abs=0.01)
    assert value(figures, "nand2_t90_ratio") == pytest.approx(ratio[later], rel=1e-4)
    assert value(figures, "nand2_speedup_worse_b") == (slower == "b")
    assert value(figures, "nand2_t90_worse_b") == (later == "b")


def test_twin_edges_against_device_currents(delay, twin_devices):
    folder, figures, _ = delay
    load = CLOAD + hand.net_capacitance(folder / "cells.spice", "sf_inv_4_cmos", "Y")
    hand_rise = load * VDD / 2 / twin_devices["XMPP"]["iavg"] * 1e12
    hand_fall = load * VDD / 2 / twin_devices["XMPD"]["iavg"] * 1e12
    hand.check_edges(value(figures, "sf_inv_4_cmos_trise_ps"), value(figures, "sf_inv_4_cmos_tfall_ps"),
                     hand_rise, hand_fall)


def test_twin_energy_per_cycle(delay):
    folder, figures, _ = delay
    own = hand.net_capacitance(folder / "cells.spice", "sf_inv_4_cmos", "Y") + hand.receiver_capacitance()
    within(value(figures, "sf_inv_4_cmos_energy_pj"), (CLOAD + own) * VDD ** 2 * 1e12, 0.10,
           "energy per cycle of sf_inv_4_cmos")


@pytest.mark.parametrize("cell", ["sf_inv_4", "sf_inv_4_cmos"])
def test_input_capacitance_against_gate_area(delay, cell):
    _, figures, _ = delay
    gate = hand.gate_capacitance(hand.schematic_devices(cell), "A", "tt")
    within(value(figures, f"{cell}_cin_ff"), gate * 1e15, 0.25, f"input capacitance of {cell}")


# The delay bench's inverters again, with Y written out, so that the slews are measured from the
# samples rather than by ngspice's measures.
def test_slews_against_the_waveform(delay, work):
    folder, figures, _ = delay
    lines = hand.bench_header(folder) + [f".include {folder / 'cells.spice'}", "vdd vdd 0 {vdd}",
                                         "vin in 0 pulse(0 {vdd} 1n 30p 30p 9.97n 20n)"]
    for key, cell in CELLS:
        lines += [f"vdd_{key} vdd_{key} 0 {{vdd}}", f"xd1_{key} d1_{key} in vdd 0 sg13g2_inv_1",
                  f"xd2_{key} a_{key} d1_{key} vdd 0 sg13g2_inv_1", f"x{key} a_{key} y_{key} vdd_{key} 0 {cell}",
                  f"cl_{key} y_{key} 0 {CLOAD}", f"xr_{key} r_{key} y_{key} vdd 0 sg13g2_inv_1",
                  f"xrl_{key} rl_{key} r_{key} vdd 0 sg13g2_inv_1"]
    lines += [".control", "set num_threads=1", "tran 5p 21n", "set wr_singlescale", "set wr_vecnames",
              "wrdata edges.txt " + " ".join(f"v(y_{key})" for key, _ in CELLS), ".endc"]
    hand.ngspice_deck(work / "slews", "delay bench inverters at 1 pF", lines)
    wave = hand.waveform(work / "slews" / "edges.txt")

    for key, cell in CELLS:
        rise, fall = hand.slews(wave["time"], wave[f"v(y_{key})"], VDD)
        within(value(figures, f"{cell}_slew_rise_ps"), rise * 1e12, 0.01, f"rising slew of {cell}")
        within(value(figures, f"{cell}_slew_fall_ps"), fall * 1e12, 0.01, f"falling slew of {cell}")


# RING

@pytest.fixture(scope="module")
def ring():
    folder = hand.run_folder("ring", CORNER)
    return folder, hand.printed(folder)[0]


@pytest.fixture(scope="module")
def light_delay():
    return hand.printed(hand.run_folder("delay", f"{CORNER}_cload_0.3p"))[0]


@pytest.mark.xfail(strict=True, raises=hand.HandMiss, reason="miss:ring_period_hand in signoff/pending")
@pytest.mark.parametrize("cell", ["sf_inv_4", "sf_inv_4_cmos"])
def test_ring_period_against_six_stage_delays(ring, light_delay, cell):
    _, figures = ring
    within(value(figures, f"{cell}_period_ps"), 6 * value(light_delay, f"{cell}_td_ps"), 0.30,
           f"ring period of {cell}")


@pytest.mark.parametrize("cell", ["sf_inv_4", "sf_inv_4_cmos"])
def test_ring_period_against_an_open_chain(ring, work, cell):
    # The ring's stages see the slow edge of the stage before them, which the delay bench's
    # driver does not give. A chain of the same stages with the same loads does.
    folder, figures = ring
    lines = hand.bench_header(folder) + [f".include {folder / 'cells.spice'}", "vdd vdd 0 {vdd}",
                                         "vin n0 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)"]
    for stage in range(1, 5):
        lines += [f"x{stage} n{stage - 1} n{stage} vdd 0 {cell}", f"c{stage} n{stage} 0 0.3p"]
    lines += [".tran 10p 21n",
              ".meas tran fall3 trig v(n2) val='0.5*vdd' rise=1 targ v(n3) val='0.5*vdd' fall=1",
              ".meas tran rise3 trig v(n2) val='0.5*vdd' fall=1 targ v(n3) val='0.5*vdd' rise=1",
              ".control", "set num_threads=1", ".endc"]
    values = hand.ngspice_deck(work / f"chain_{cell}", f"open chain of {cell}", lines)
    stage = (value(values, "fall3") + value(values, "rise3")) / 2 * 1e12
    within(value(figures, f"{cell}_period_ps"), 6 * stage, 0.10, f"ring period of {cell}")


# The ring deck of sign-off again, with its first stage written out in place of the measures.
def test_ring_swing_against_the_waveform(ring, work):
    folder, figures = ring
    lines, control = [], False
    for line in (folder / "run.sp").read_text().splitlines()[1:]:
        word = line.split()[0].lower() if line.strip() else ""
        control = word == ".control" or control and word != ".endc"
        if word == ".include" and "cells.spice" in line:
            line = f".include {folder / 'cells.spice'}"
        if not control and word not in (".tran", ".meas", ".endc", ".end"):
            lines.append(line)
    lines += [".control", "set num_threads=1", "tran 10p 40n", "set wr_singlescale", "set wr_vecnames",
              "wrdata swing.txt v(n1_inv) v(n1_cmos)", ".endc"]
    hand.ngspice_deck(work / "swing", "ring bench with its waveform", lines)
    wave = hand.waveform(work / "swing" / "swing.txt")

    # the window of the measures, 20 to 40 ns
    for key, cell in CELLS:
        levels = [level for time, level in zip(wave["time"], wave[f"v(n1_{key})"]) if 20e-9 <= time <= 40e-9]
        within(value(figures, f"{cell}_high_frac") * VDD, max(levels), 0.01, f"high level of the ring of {cell}")
        low, lowest = value(figures, f"{cell}_low_frac") * VDD, min(levels)
        assert abs(low - lowest) <= 1e-3, f"low level of the ring of {cell}: {low:.4g} V against {lowest:.4g} V"


# LEVELS

@pytest.fixture(scope="module")
def levels():
    return hand.printed(hand.run_folder("levels", CORNER))[0]


# The load current also flows through the extracted wiring of Y and of the supply, which the
# device alone leaves out.
def test_high_level_drop_against_mpp(levels, ncmos_devices):
    drop = (1 - value(levels, "inv_4_high_frac")) * VDD
    wiring = hand.output_paths(hand.run_folder("levels", CORNER) / "cells.spice", "sf_inv_4", "sg13_lv_pmos", "VDD")
    within(drop, ncmos_devices["XMPP"]["drop"] + hand.LOAD_CURRENT * wiring, 0.20, "drop of the high level of sf_inv_4")


def test_low_level_against_mpd(levels, ncmos_devices):
    rise = value(levels, "inv_4_low_frac") * VDD
    wiring = hand.output_paths(hand.run_folder("levels", CORNER) / "cells.spice", "sf_inv_4", "sg13_lv_nmos", "VSS")
    within(rise, ncmos_devices["XMPD"]["drop"] + hand.LOAD_CURRENT * wiring, 0.20, "low level of sf_inv_4")


# LEAKAGE

@pytest.fixture(scope="module")
def leakage():
    return hand.printed(hand.run_folder("leakage", CORNER))[0]


def test_twin_leakage_against_devices(leakage, twin_devices):
    # With A low, MPD is off across the supply and MPP's gate leaks from the rail; with A high,
    # MPP is off.
    low = twin_devices["XMPD"]["ioff"] + twin_devices["XMPP"]["irail_on"]
    high = twin_devices["XMPP"]["ioff"]
    within(value(leakage, "sf_inv_4_cmos_a0_na"), low * 1e9, 0.20, "sf_inv_4_cmos with A low")
    within(value(leakage, "sf_inv_4_cmos_a1_na"), high * 1e9, 0.20, "sf_inv_4_cmos with A high")


# SIGN-OFF RUNS

# ngspice prints the number of data rows once at the end of every analysis. Each run makes as many
# as the deck that sign-off wrote for it asks: one, or one a pass of a search's loop.
def test_every_bench_run_simulates_as_its_deck_says():
    logs = sorted(hand.RUNS.glob("*/*/run.log"))
    if not logs:
        raise HandError(f"no run.log under {hand.RUNS}; run `signoff run signoff/sfcells.toml` first")
    wrong = {}
    for log in logs:
        deck = log.parent / "run.sp"
        if not deck.is_file():
            raise HandError(f"{deck} is missing")
        expected = check_deck(deck)
        found = log.read_text(errors="replace").count("No. of Data Rows")
        if found != expected:
            wrong[str(log.parent.relative_to(hand.RUNS))] = (found, expected)
    assert wrong == {}


def test_ngspice_is_present():
    assert subprocess.run(["ngspice", "-v"], capture_output=True).returncode == 0
