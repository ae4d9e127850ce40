"""Figures of the register timing benches: clk2q, hazard, falling and setup.

Each function takes the values that a run printed (figures.read_log) and the corner's VDD, and
returns the figures that sign-off reads. Anything that a figure needs and the run did not give,
or gave out of its order, raises FigureError, which voids the run.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
try:
    from .figures import FigureError, need, positive, post, read_log
except ImportError:  # run as a script by sign-off's post
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from figures import FigureError, need, positive, post, read_log
sys.path.insert(0, str(ROOT))
from sfkit import kit  # noqa: E402

REGISTERS = {"dfrbp": "sf_dfrbp_4", "dfrbpcmos": "sf_dfrbp_4_cmos"}
STOCK = {"dfrbpstock": "sg13g2_dfrbp_1"}
HOLD = 0.1  # of VDD: how far Q may move where it should hold, and how near its rail a settled Q lies
SETUP_PERIOD = 5e-9  # s, the CLK period of the setup bench

# Kit pairs of the clk2q bench: a kit flop and the kit buffer after it, with the load on the buffer
PAIRS = {"pair8": ("sg13g2_dfrbp_1", "sg13g2_buf_8"), "pair16": ("sg13g2_dfrbp_2", "sg13g2_buf_16")}
KIT_PORTS = {"sg13g2_inv_1": "Y A VDD VSS", "sg13g2_dfrbp_1": "Q Q_N CLK D RESET_B VDD VSS",
             "sg13g2_dfrbp_2": "Q Q_N CLK D RESET_B VDD VSS", "sg13g2_buf_8": "X A VDD VSS",
             "sg13g2_buf_16": "X A VDD VSS"}
HOLD_CASES = {"h1": 1, "h0": 0}  # D while RESET_B is held low across CLK
SCHEMATIC_TIMEOUT = 600  # s


def name(cell):
    return cell[3:] if cell.startswith("sf_") else cell


def in_order(values, names, where, what):
    """Refuse times that are not strictly increasing in the order given."""
    times = need(values, names, where)
    for (first, early), (second, late) in zip(zip(names, times), zip(names[1:], times[1:])):
        if not early < late:
            raise FigureError(f"{where}: {what}: {first} ({early:g} s) does not come before {second} ({late:g} s)")
    return times


def holds(excursion):
    """Whether Q stayed within the limit where it should hold (NaN never does)."""
    return excursion < HOLD


def worst(runs, figure, least):
    """The run whose figure is least (least=True) or greatest, and that figure; the first of equals.
    runs maps a run's name (BENCH/CORNER_cload_LOAD) to its figures."""
    if not runs:
        raise FigureError(f"no run gives {figure}")
    missing = [run for run, figures in runs.items() if figure not in figures]
    if missing:
        raise FigureError(f"{', '.join(missing)}: no {figure}")
    pick = min if least else max
    run = pick(runs, key=lambda name: runs[name][figure])
    return run, runs[run][figure]


def near(level, rail, vdd):
    """Whether a voltage lies within HOLD of VDD of the rail (0 or 1)."""
    return abs(level / vdd - rail) <= HOLD


def edge_delays(values, key, first, second, where, what):
    """Delays from the first rising CLK to the edge named first and from the second rising CLK to
    the edge named second, each edge before the next rising CLK."""
    tclk1, early, tclk2, late, _ = in_order(
        values, [f"tclk1_{key}", f"{first}_{key}", f"tclk2_{key}", f"{second}_{key}", f"tclk3_{key}"], where, what)
    return early - tclk1, late - tclk2


def delays(prefix, rise, fall):
    return {f"{prefix}_trise_ps": rise * 1e12, f"{prefix}_tfall_ps": fall * 1e12,
            f"{prefix}_td_ps": (rise + fall) / 2 * 1e12}


def pair_name(key):
    flop, buffer = PAIRS[key]
    return f"{flop}_{buffer.removeprefix('sg13g2_')}"


# CLK TO Q

def register_clk2q(values, vdd, key, cell, where):
    # The bench's first rising CLK takes D = 1 and the second D = 0, so Q's first rise lies between
    # the first two and its first fall between the second and the third.
    tclk1, tqr, tq90, tclk2, tqf, tclk3 = in_order(
        values, [f"tclk1_{key}", f"tqr_{key}", f"tq90_{key}", f"tclk2_{key}", f"tqf_{key}", f"tclk3_{key}"],
        where, f"the edges of {cell}")
    qdd, qidle1, qidle0, q_idle1, q_idle0 = need(
        values, [f"qdd_{key}", f"qidle1_{key}", f"qidle0_{key}", f"q65_{key}", f"q105_{key}"], where)
    if not near(q_idle1, 1, vdd) or not near(q_idle0, 0, vdd):
        raise FigureError(f"{where}: {cell} does not hold Q at 1 and at 0 through the idle clock cycles")
    qclkr, qclkf, qrbf, qrbr = need(values, [f"qclkr_{key}", f"qclkf_{key}", f"qrbf_{key}", f"qrbr_{key}"], where)
    trise, tfall = tqr - tclk1, tqf - tclk2
    return {
        "trise_ps": trise * 1e12,
        "tfall_ps": tfall * 1e12,
        "td_ps": (trise + tfall) / 2 * 1e12,
        "t90_ps": (tq90 - tclk1) * 1e12,
        "energy_pj": positive(f"supply charge of {cell} over a cycle", -qdd) * vdd * 1e12,
        "idle_q1_fj": positive(f"supply charge of {cell} over an idle cycle with Q = 1", -qidle1) * vdd * 1e15,
        "idle_q0_fj": positive(f"supply charge of {cell} over an idle cycle with Q = 0", -qidle0) * vdd * 1e15,
        "clk_cin_ff": positive(f"CLK charge of {cell}", qclkr - qclkf) / 2 / vdd * 1e15,
        "reset_cin_ff": positive(f"RESET_B charge of {cell}", qrbr - qrbf) / 2 / vdd * 1e15,
    }


def reset_case(values, vdd, key, cell, where):
    """RESET_B low and released with CLK high, then with CLK low: Q must be low at the release and
    stay low until the next rising CLK, and take D = 1 on that edge. A Q that is not cleared by the
    release gives no clear delay, and its level at the release is the phase's figure."""
    figures = {}
    high = need(values, [f"thigh_{key}"], where)[0]
    if not near(high, 1, vdd):
        raise FigureError(f"{where}: {cell} does not hold Q = 1 before the reset with CLK high")
    worst = 0.0
    for phase, names in (("clkhigh", ["trbf1", "trbr1", "tclk7"]),
                         ("clklow", ["tclkf8", "trbf2", "trbr2", "tclk9"])):
        index = 1 if phase == "clkhigh" else 2
        times = in_order(values, [f"{n}_{key}" for n in names], where, f"the reset of {cell} with {phase}")
        assert_at, release = times[-3], times[-2]
        cleared, low, after, end = need(
            values, [f"tclr{index}_{key}", f"qlow{index}_{key}", f"qmax{index}_{key}", f"qend{index}_{key}"], where)
        if not near(end, 1, vdd):
            raise FigureError(f"{where}: {cell} does not take D = 1 at the first rising CLK after the reset with {phase}")
        if assert_at < cleared < release:
            figures[f"clear_{phase}_ps"] = (cleared - assert_at) * 1e12
        elif low / vdd < HOLD:
            raise FigureError(f"{where}: {cell} with {phase} is low at the release but was never cleared "
                              f"between {assert_at:g} and {release:g} s (tclr{index}_{key} = {cleared:g} s)")
        figures[f"reset_q_{phase}_frac"] = max(low, after) / vdd
        worst = max(worst, low / vdd, after / vdd)
    figures["reset_q_frac"] = worst
    return figures


def reset_hold(values, vdd, key, cell, where):
    """RESET_B held low across a rising and a falling CLK, with D = 1 and with D = 0: how far Q rose
    from 0 and Q_N fell from VDD once the clear had settled, as fractions of VDD, the worse of the two."""
    before = need(values, [f"qpreh0_{key}"], where)[0]
    if not near(before, 1, vdd):
        raise FigureError(f"{where}: {cell} does not hold Q = 1 before the reset held with D = 0")
    figures = {}
    for case, d in HOLD_CASES.items():
        in_order(values, [f"trbf{case}_{key}", f"tclk{case}_{key}", f"tclkf{case}_{key}", f"trbr{case}_{key}"],
                 where, f"RESET_B of {cell} held low across CLK with D = {d}")
        high, low = need(values, [f"qmax{case}_{key}", f"qnmin{case}_{key}"], where)
        q, q_n = high / vdd, 1 - low / vdd
        figures[f"reset_hold_d{d}_q_frac"] = q
        figures[f"reset_hold_d{d}_qn_frac"] = q_n
        figures[f"reset_hold_d{d}_frac"] = max(q, q_n)
    figures["reset_hold_frac"] = max(figures["reset_hold_d1_frac"], figures["reset_hold_d0_frac"])
    return figures


def clk2s(values, key, cell, where, label=""):
    """CLK to the core's output S, which falls as Q rises and rises as Q falls."""
    fall, rise = edge_delays(values, key, "tsf", "tsr", where, f"S of {cell}")
    prefix = f"{name(cell)}{label}_clk2s"
    return {f"{prefix}_fall_ps": fall * 1e12, f"{prefix}_rise_ps": rise * 1e12,
            f"{prefix}_ps": (fall + rise) / 2 * 1e12}


def clk2q(values, vdd, where="clk2q"):
    figures = {}
    cells = {}
    for key, cell in (REGISTERS | STOCK).items():
        cells[key] = register_clk2q(values, vdd, key, cell, where)
        figures.update({f"{cell}_{n}": value for n, value in cells[key].items()})

    ours, twin, stock = cells["dfrbp"], cells["dfrbpcmos"], cells["dfrbpstock"]
    figures["speedup_pct"] = 100 * (twin["td_ps"] - ours["td_ps"]) / twin["td_ps"]
    figures["stock_ratio"] = ours["td_ps"] / stock["td_ps"]
    figures["t90_ratio"] = ours["t90_ps"] / twin["t90_ps"]
    figures["dfrbp_4_clk_cin_ratio"] = ours["clk_cin_ff"] / twin["clk_cin_ff"]
    figures["dfrbp_4_reset_cin_ratio"] = ours["reset_cin_ff"] / twin["reset_cin_ff"]
    figures["dfrbp_4_energy_ratio"] = ours["energy_pj"] / twin["energy_pj"]
    figures["dfrbp_4_idle_q1_ratio"] = ours["idle_q1_fj"] / twin["idle_q1_fj"]

    for key, cell in REGISTERS.items():
        reset = reset_case(values, vdd, key, cell, where)
        figures.update({f"{name(cell)}_{n}": value for n, value in reset.items()})
        figures[f"{name(cell)}_reset_frac"] = reset["reset_q_frac"]
        hold = reset_hold(values, vdd, key, cell, where)
        figures.update({f"{name(cell)}_{n}": value for n, value in hold.items()})
        figures.update(clk2s(values, key, cell, where))

    # G of the lead-gate stage must stay low from 2 ns into each reset to the next rising CLK.
    trbf, tgf = in_order(values, ["trbf1_dfrbp", "tgf1_dfrbp"], where, "G after RESET_B falls with CLK high")
    g1, g2 = need(values, ["gmax1_dfrbp", "gmax2_dfrbp"], where)
    figures["dfrbp_4_reset_g_frac"] = max(g1, g2) / vdd
    figures["dfrbp_4_g_lag_ps"] = (tgf - trbf) * 1e12
    figures["dfrbp_4_reset_frac"] = max(figures["dfrbp_4_reset_q_frac"], figures["dfrbp_4_reset_g_frac"])
    return figures


# CLK TO Q FROM THE SCHEMATICS, AND THE KIT PAIRS

def kit_cells(path):
    """Refuse a kit netlist that lacks a cell of the pairs or wires its ports otherwise."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read the kit's netlist {path}: {error}") from error
    for cell, ports in KIT_PORTS.items():
        found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
        if not found or found.group(1).split() != ports.split():
            raise FigureError(f"{path}: no {cell} with the ports {ports}")


def schematic_deck(run_deck, stdcells, cells=ROOT / "cells"):
    """The run's own deck with our registers and the kit cells from their schematic netlists, the
    kit pairs wired as the deck wires sg13g2_dfrbp_1, and a short transient of the first two
    rising CLK edges in place of its control block."""
    try:
        lines = Path(run_deck).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {run_deck}: {error}") from error
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word in (".control", ".endc"):
            inside = word == ".control"
        elif not inside and word != ".end":
            body.append(line)
    if ".include cells.spice" not in body:
        raise FigureError(f"{run_deck} does not include cells.spice")
    at = body.index(".include cells.spice")
    body[at:at + 1] = [f".include {Path(cells) / cell / f'{cell}.spice'}" for cell in REGISTERS.values()] + [
        f".include {stdcells}"]

    stock = [line for line in body if "dfrbpstock" in line and not line.startswith("*")]
    flops = [line for line in stock if line.split()[0] == "xdfrbpstock"]
    if len(flops) != 1 or len(flops[0].split()) != 9 or flops[0].split()[-1] != "sg13g2_dfrbp_1":
        raise FigureError(f"{run_deck} holds no single xdfrbpstock, an sg13g2_dfrbp_1 wired as "
                          f"Q Q_N CLK D RESET_B VDD VSS, to wire the kit pairs from")
    pairs = []
    for key, (flop, buffer) in PAIRS.items():
        for line in stock:
            words = line.replace("dfrbpstock", key).split()
            if line in flops:
                words[1], words[-1] = f"qflop_{key}", flop
                pairs.append(f"xbuf_{key} q_{key} qflop_{key} vdd_{key} 0 {buffer}")
            pairs.append(" ".join(words))

    keys = " ".join([*REGISTERS, *STOCK, *PAIRS])
    control = [".control", "set num_threads=1", "option method=gear", "tran 5p 46n 0 25p",
               f"foreach reg {keys}",
               "  meas tran tclk1_$reg when v(clk_$reg)='0.5*vdd' rise=1",
               "  meas tran tclk2_$reg when v(clk_$reg)='0.5*vdd' rise=2",
               "  meas tran tclk3_$reg when v(clk_$reg)='0.5*vdd' rise=3",
               "  meas tran tqr_$reg when v(q_$reg)='0.5*vdd' rise=1 from=3n",
               "  meas tran tqf_$reg when v(q_$reg)='0.5*vdd' fall=1 from=3n",
               "end"]
    for key in REGISTERS:
        control += [f"meas tran tsf_{key} when v(x{key}.S)='0.5*vdd' fall=1 from=3n",
                    f"meas tran tsr_{key} when v(x{key}.S)='0.5*vdd' rise=1 from=3n"]
    title = "* clk2q from the schematic netlists: sf_dfrbp_4, sf_dfrbp_4_cmos and the kit cells, without wiring"
    return "\n".join([title, *body, *pairs, *control, ".endc", ".end", ""])


def simulate_schematic(folder):
    """Runs the schematic deck of a clk2q run folder in its own folder and returns its values."""
    work = Path(folder) / "schematic"
    try:
        stdcells = kit.path("stdcell_spice")
        kit_cells(stdcells)
        deck = schematic_deck(Path(folder) / "run.sp", stdcells)
        work.mkdir(exist_ok=True)
        (work / "run.sp").write_text(deck)
        kit.copy_spiceinit(work)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=kit.ngspice_env(),
                              capture_output=True, text=True, timeout=SCHEMATIC_TIMEOUT)
    except (kit.KitError, OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"the schematic run in {work} failed: {error}") from error
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FigureError(f"ngspice failed on {work / 'run.sp'} (exit {done.returncode})")
    return read_log(work / "run.log")


def clk2q_schematic(values, vdd=None, where="clk2q schematic"):
    figures = {}
    for key, cell in (REGISTERS | STOCK).items():
        rise, fall = edge_delays(values, key, "tqr", "tqf", where, f"the edges of {cell}")
        figures.update(delays(f"{cell}_schematic", rise, fall))
    for key, cell in REGISTERS.items():
        figures.update(clk2s(values, key, cell, where, "_schematic"))
    for key in PAIRS:
        rise, fall = edge_delays(values, key, "tqr", "tqf", where, f"the edges of {pair_name(key)}")
        figures.update(delays(pair_name(key), rise, fall))
    return figures


def beside(extracted, schematic):
    """Extraction cost of each register, and sf_dfrbp_4 (extracted) over each kit pair (schematic)."""
    figures = {}
    for cell in (REGISTERS | STOCK).values():
        figures[f"{cell}_extraction_ps"] = extracted[f"{cell}_td_ps"] - schematic[f"{cell}_schematic_td_ps"]
    for key in PAIRS:
        pair = positive(f"CLK to Q of {pair_name(key)}", schematic[f"{pair_name(key)}_td_ps"])
        figures[f"dfrbp_4_{key}_ratio"] = extracted["sf_dfrbp_4_td_ps"] / pair
    return figures


def clk2q_run(values, vdd, log):
    """The clk2q figures of a sign-off run, with its schematic run beside them."""
    extracted = clk2q(values, vdd, log)
    schematic = clk2q_schematic(simulate_schematic(Path(log).parent), vdd, f"{log} (schematic run)")
    return extracted | schematic | beside(extracted, schematic)


# HAZARDS

# The ways of the hazard bench, each with the Q that the register holds before the edge under test.
WAYS = {"arr1": 0, "arr0": 1, "ret1": 0, "ret0": 1, "rem": 0}


def excursion(q0, low, high, vdd):
    """How far Q strayed from the rail q0, as a fraction of VDD, given its least and greatest value."""
    return high / vdd if q0 == 0 else 1 - low / vdd


def worst_point(points):
    """The point with the largest excursion; the first of equals."""
    if not points:
        raise FigureError("no point to judge")
    return max(points, key=lambda point: point[1])


def hazard(values, vdd, where="hazard"):
    count = need(values, ["points"], where)[0]
    if count < 1 or count != int(count):
        raise FigureError(f"{where}: points = {count:g} is not a count")
    figures = {}
    for key, cell in REGISTERS.items():
        held_all = []
        for way, q0 in WAYS.items():
            held, taken = [], []
            for k in range(1, int(count) + 1):
                tclk, tmove, pre, end, high, low = need(values, [
                    f"tclk_{key}_{k}", f"tmove_{way}_{key}_{k}", f"pre_{way}_{key}_{k}",
                    f"end_{way}_{key}_{k}", f"max_{way}_{key}_{k}", f"min_{way}_{key}_{k}"], where)
                if not near(pre, q0, vdd):
                    raise FigureError(f"{where}: run void, {cell} way {way} point {k} does not hold Q = {q0} "
                                      f"before the edge ({pre / vdd:.3f} VDD)")
                offset_ps = (tmove - tclk) * 1e12  # negative: D (or RESET_B) moved before CLK
                if near(end, 1 - q0, vdd):
                    taken.append(offset_ps)
                else:
                    # Q should hold here, and every point that did not take the new value cleanly is judged.
                    held.append((offset_ps, excursion(q0, low, high, vdd)))
            if not held or not taken:
                raise FigureError(f"{where}: the {way} sweep of {cell} does not cross the edge: "
                                  f"{len(taken)} points took the new value and {len(held)} held")
            offset, worst = worst_point(held)
            figures[f"{name(cell)}_{way}_excursion_frac"] = worst
            figures[f"{name(cell)}_{way}_excursion_at_ps"] = offset
            figures[f"{name(cell)}_{way}_held_points"] = len(held)
            held_all.extend(held)
        offset, worst = worst_point(held_all)
        figures[f"{name(cell)}_excursion_frac"] = worst
        figures[f"{name(cell)}_excursion_at_ps"] = offset
    return figures


def falling(values, vdd, where="falling"):
    figures = {}
    for key, cell in REGISTERS.items():
        points = []
        for slew in ("fast", "slow"):
            # fe1 is D rising while CLK is high, so Q holds 0, and fe0 the other way
            for d in (1, 0):
                q0 = 1 - d
                case = f"fe{d}{slew}_{key}"
                pre, high, low, held, after = need(
                    values, [f"pre_{case}", f"max_{case}", f"min_{case}", f"held_{case}", f"after_{case}"], where)
                if not near(pre, q0, vdd):
                    raise FigureError(f"{where}: run void, {cell} does not hold Q = {q0} before D moves ({case})")
                if not near(after, 1 - q0, vdd):
                    raise FigureError(f"{where}: {cell} does not take the new D at the rising CLK after the "
                                      f"falling edge ({case})")
                # held lies inside the range, so a Q that flipped at the falling edge reads about 1
                value = excursion(q0, low, high, vdd)
                figures[f"{name(cell)}_fe{d}{slew}_excursion_frac"] = value
                points.append((f"fe{d}{slew}", value))
        _, worst = worst_point(points)
        figures[f"{name(cell)}_excursion_frac"] = worst
    return figures


# SETUP

def setup(values, vdd=None, where="setup"):
    trials, bracket_lo, bracket_hi = need(values, ["trials", "bracket_lo", "bracket_hi"], where)
    if trials < 1 or trials != int(trials) or not bracket_lo < bracket_hi:
        raise FigureError(f"{where}: {trials:g} trials in the bracket {bracket_lo:g} to {bracket_hi:g} s is no search")
    step = (bracket_hi - bracket_lo) / 2 ** trials
    figures = {}
    for key, cell in REGISTERS.items():
        edges = {}
        for edge, word in (("r", "rise"), ("f", "fall")):
            lo, hi, passed, pin = need(
                values, [f"lo_{edge}_{key}", f"hi_{edge}_{key}", f"pass_{edge}_{key}", f"setup_{edge}_{key}"], where)
            # Every halving moves one end, so the two ends lie one last step apart, and a search in
            # which no trial passed, or none failed, never found the edge.
            if not math.isclose(hi - lo, step, rel_tol=1e-3):
                raise FigureError(f"{where}: the {word} search of {cell} ends {hi - lo:g} s wide, not {step:g} s")
            if passed < 1 or passed > trials - 1 or hi == bracket_hi or lo == bracket_lo:
                raise FigureError(f"{where}: the {word} search of {cell} reached an end of its bracket "
                                  f"({passed:g} of {trials:g} trials passed)")
            # the delay far from the edge that the trials were held to: Q moved on its own CLK edge
            reference = need(values, [f"ref_{edge}_{key}"], where)[0]
            if not 0 < reference < SETUP_PERIOD:
                raise FigureError(f"{where}: the {word} delay of {cell} far from the edge is {reference:g} s, "
                                  f"so Q did not follow its own CLK edge")
            figures[f"{name(cell)}_reference_{word}_ps"] = reference * 1e12
            edges[word] = pin * 1e12
            figures[f"{name(cell)}_setup_{word}_ps"] = pin * 1e12
        figures[f"{name(cell)}_setup_ps"] = max(edges.values())
        figures[f"{name(cell)}_setup_step_ps"] = step * 1e12
    figures["dfrbp_4_setup_ratio"] = figures["dfrbp_4_setup_ps"] / positive(
        "setup time of sf_dfrbp_4_cmos", figures["dfrbp_4_cmos_setup_ps"])
    return figures


BENCHES = {"clk2q": clk2q_run, "hazard": hazard, "falling": falling, "setup": setup}
REPEATS = {"setup": ("trial_",)}  # a search prints its trials' values again on every trial


def main(argv=None):
    return post(BENCHES, argv, REPEATS)


if __name__ == "__main__":
    sys.exit(main())
