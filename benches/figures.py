import argparse
import math
import os
import re
import sys
from pathlib import Path

CELLS = {"inv": "sf_inv_4", "cmos": "sf_inv_4_cmos", "stock": "sg13g2_inv_4"}
LONG_NET = {"invl": "sf_inv_4", "cmosl": "sf_inv_4_cmos"}  # far end of the Metal4 line
STATES = ("a0", "a1")
NAND2 = {"nand": "sf_nand2_4", "nandcmos": "sf_nand2_4_cmos"}
INPUTS = ("a", "b")
NAND2_STATES = ("a0b0", "a0b1", "a1b0", "a1b1")
NAND2_HIGH = ("a0b0", "a0b1", "a1b0")  # the states that give Y high
REGISTERS = {"dfrbp": "sf_dfrbp_4", "dfrbpcmos": "sf_dfrbp_4_cmos"}
STOCK_REGISTER = {"dfrbpstock": "sg13g2_dfrbp_1"}
REGISTER_STATES = ("q1clk1", "q1clk0", "q0clk1", "q0clk0")  # stored Q, then the level CLK is held at
REGISTER_HIGH = ("q1clk1", "q1clk0")
REGISTER_LOW = ("q0clk1", "q0clk0")
# Latch nodes, True for a node that follows the stored Q and False for one that is its complement.
# In our registers m2 and sb carry D through the transmission gates, m1 and sl their complements.
# In sg13g2_dfrbp_1, net6 and net4 are the master latch (net6 takes the inverted D through the
# CLK-low transmission gate, net4 = !net6) and net5 and net2 the slave latch (net5 = net4 through
# the CLK-high gate, net2 = !net5, Q = net5).
LATCH_NODES = {
    "dfrbp": {"m2": True, "m1": False, "sb": True, "sl": False},
    "dfrbpcmos": {"m2": True, "m1": False, "sb": True, "sl": False},
    "dfrbpstock": {"net4": True, "net6": False, "net5": True, "net2": False},
}
RAIL_MARGIN = 0.1  # of VDD, the most a latch node may lie from its rail
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


# RUN LOG

def read_log(path, repeats=()):
    """The values printed as "name = number". A name printed twice with two values is refused,
    except a name that starts with one of repeats (a search's trial values), which is skipped."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error

    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name.startswith(tuple(repeats)):
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if name in values and values[name] != value:
            raise FigureError(f"{path}: {name} is printed twice, as {values[name]} and {word}")
        values[name] = value
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{where}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise FigureError(f"{where}: {', '.join(bad)} is not a number")
    return [values[name] for name in names]


def positive(name, value):
    if not value > 0:
        raise FigureError(f"{name} must be positive, and is {value:g}")
    return value


# DELAY

def switching(values, vdd, suffix, charge, cell, where):
    names = [f"{what}_{suffix}" for what in
             ("trise", "tfall", "t90", "slewr", "slewf", "rcvr", "rcvf", f"{charge}_rise", f"{charge}_fall", "qdd")]
    trise, tfall, t90, slewr, slewf, rcvr, rcvf, qrise, qfall, qdd = need(values, names, where)
    for name, value in zip(names[:7], (trise, tfall, t90, slewr, slewf, rcvr, rcvf)):
        positive(name, value)
    return {
        "trise_ps": trise * 1e12,
        "tfall_ps": tfall * 1e12,
        "td_ps": (trise + tfall) / 2 * 1e12,
        "t90_ps": t90 * 1e12,
        "slew_rise_ps": slewr * 1e12,
        "slew_fall_ps": slewf * 1e12,
        "receiver_ps": (rcvr + rcvf) / 2 * 1e12,
        "cin_ff": positive(f"input charge of {cell}", qrise - qfall) / 2 / vdd * 1e15,
        "energy_pj": positive(f"supply charge of {cell}", -qdd) * vdd * 1e12,
    }


# NAND2 rows from the worse input: figure, flag, and how bad a value is
NAND2_ROWS = (
    ("speedup_pct", "speedup_worse_b", lambda value: -value),
    ("t90_ratio", "t90_worse_b", lambda value: value),
    ("cin_ratio", "cin_worse_b", lambda value: abs(value - 1)),
    ("edp_ratio", "edp_worse_b", lambda value: value),
)


def worse(by_input, badness):
    """The input whose value is worse, and that value. A wins a tie."""
    pin = max(by_input, key=lambda name: badness(by_input[name]))
    return pin, by_input[pin]


def delay(values, vdd, where="delay"):
    figures = {}
    cells = {}
    for key, cell in CELLS.items():
        cells[key] = switching(values, vdd, key, "qa", cell, where)
        figures.update({f"{cell}_{name}": value for name, value in cells[key].items()})

    inv, cmos, stock = cells["inv"], cells["cmos"], cells["stock"]
    figures["inv_speedup_pct"] = 100 * (cmos["td_ps"] - inv["td_ps"]) / cmos["td_ps"]
    figures["inv_t90_ratio"] = inv["t90_ps"] / cmos["t90_ps"]
    figures["inv_cin_ratio"] = inv["cin_ff"] / cmos["cin_ff"]
    figures["inv_stock_speedup_pct"] = 100 * (stock["td_ps"] - inv["td_ps"]) / stock["td_ps"]
    figures["inv_edp_ratio"] = (inv["energy_pj"] * inv["td_ps"]) / (cmos["energy_pj"] * cmos["td_ps"])

    # long net
    far = {}
    for key, cell in LONG_NET.items():
        names = [f"{what}_{key}" for what in ("trise", "tfall", "t90")]
        trise, tfall, t90 = (positive(name, value) for name, value in zip(names, need(values, names, where)))
        far[key] = {"td_ps": (trise + tfall) / 2 * 1e12, "t90_ps": t90 * 1e12}
        figures.update({f"{cell}_long_{name}": value for name, value in far[key].items()})

    figures["inv_long_speedup_pct"] = 100 * (far["cmosl"]["td_ps"] - far["invl"]["td_ps"]) / far["cmosl"]["td_ps"]
    figures["inv_long_t90_ratio"] = far["invl"]["t90_ps"] / far["cmosl"]["t90_ps"]

    # NAND2, each input switching with the other held high
    gates = {}
    for key, cell in NAND2.items():
        for pin in INPUTS:
            gates[key, pin] = switching(values, vdd, f"{key}_{pin}", f"q{pin}", f"{cell} on {pin.upper()}", where)
            figures.update({f"{cell}_{pin}_{name}": value for name, value in gates[key, pin].items()})

    for pin in INPUTS:
        gate, twin = gates["nand", pin], gates["nandcmos", pin]
        figures[f"nand2_{pin}_speedup_pct"] = 100 * (twin["td_ps"] - gate["td_ps"]) / twin["td_ps"]
        figures[f"nand2_{pin}_t90_ratio"] = gate["t90_ps"] / twin["t90_ps"]
        figures[f"nand2_{pin}_cin_ratio"] = gate["cin_ff"] / twin["cin_ff"]
        figures[f"nand2_{pin}_edp_ratio"] = (gate["energy_pj"] * gate["td_ps"]) / (twin["energy_pj"] * twin["td_ps"])

    # Sign-off reads numbers only, so the worse input is printed as a flag, 1 for B and 0 for A.
    for name, flag, badness in NAND2_ROWS:
        pin, value = worse({pin: figures[f"nand2_{pin}_{name}"] for pin in INPUTS}, badness)
        figures[f"nand2_{name}"] = value
        figures[f"nand2_{flag}"] = float(pin == "b")
    return figures


# RING

def ring(values, vdd, where="ring"):
    period_inv, period_cmos, high_inv, low_inv, high_cmos, low_cmos = need(
        values, ["period4_inv", "period4_cmos", "high_inv", "low_inv", "high_cmos", "low_cmos"], where)
    positive("period4_inv", period_inv)
    positive("period4_cmos", period_cmos)
    # Four periods are measured, so a ring that stopped would give no value rather than a long one.
    return {
        "sf_inv_4_period_ps": period_inv / 4 * 1e12,
        "sf_inv_4_cmos_period_ps": period_cmos / 4 * 1e12,
        "speedup_pct": 100 * (period_cmos - period_inv) / period_cmos,
        "sf_inv_4_high_frac": high_inv / vdd,
        "sf_inv_4_low_frac": low_inv / vdd,
        "sf_inv_4_cmos_high_frac": high_cmos / vdd,
        "sf_inv_4_cmos_low_frac": low_cmos / vdd,
    }


# REGISTER STATES

def check_latches(values, vdd, key, cell, where):
    """Refuse a run in which a latch node of a register state is off its rail or on the wrong one."""
    for state in REGISTER_STATES:
        stored = state.startswith("q1")
        for node, follows in LATCH_NODES[key].items():
            name = f"{node}_{key}_{state}"
            fraction = need(values, [name], where)[0] / vdd
            if RAIL_MARGIN <= fraction <= 1 - RAIL_MARGIN:
                raise FigureError(f"{where}: run void, {cell} in state {state} has latch node {node} at "
                                  f"{fraction:.3f} VDD, between the rails ({name})")
            high = fraction > 1 - RAIL_MARGIN
            if high != (stored == follows):
                raise FigureError(f"{where}: run void, {cell} in state {state} has latch node {node} "
                                  f"{'high' if high else 'low'}, on the wrong rail for Q = {int(stored)} ({name})")


# LEVELS

def levels(values, vdd, where="levels"):
    figures = {}
    prefix = {"inv": "inv_4", "cmos": "inv_4_cmos", "stock": "sg13g2_inv_4"}
    for key, name in prefix.items():
        high, low = need(values, [f"high_{key}", f"low_{key}"], where)
        figures[f"{name}_high_frac"] = high / vdd
        figures[f"{name}_low_frac"] = low / vdd

    # NAND2, the lowest of its three high states
    for key, name in (("nand", "nand2_4"), ("nandcmos", "nand2_4_cmos")):
        highs = need(values, [f"high_{key}_{state}" for state in NAND2_HIGH], where)
        low = need(values, [f"low_{key}_a1b1"], where)[0]
        for state, level in zip(NAND2_HIGH + ("a1b1",), highs + [low]):
            figures[f"{name}_{state}_frac"] = level / vdd
        figures[f"{name}_high_frac"] = min(highs) / vdd
        figures[f"{name}_low_frac"] = low / vdd
    return figures


# registers, the lowest high and the highest low of both CLK levels
def register_levels(values, vdd, where="levels"):
    figures = {}
    for key, cell in REGISTERS.items():
        check_latches(values, vdd, key, cell, where)
        name = cell[3:]
        highs = need(values, [f"high_{key}_{state}" for state in REGISTER_HIGH], where)
        lows = need(values, [f"low_{key}_{state}" for state in REGISTER_LOW], where)
        for state, level in zip(REGISTER_HIGH + REGISTER_LOW, highs + lows):
            figures[f"{name}_{state}_frac"] = level / vdd
        figures[f"{name}_high_frac"] = min(highs) / vdd
        figures[f"{name}_low_frac"] = max(lows) / vdd
    return figures


def all_levels(values, vdd, where="levels"):
    return levels(values, vdd, where) | register_levels(values, vdd, where)


# LEAKAGE

def worst_state(currents, cell):
    state = max(currents, key=lambda name: currents[name])
    return state, positive(f"worst-state current of {cell}", currents[state])


def standby(values, figures, key, cell, states, where):
    names = [f"idd_{key}_{state}" for state in states]
    currents = dict(zip(states, need(values, names, where)))
    for state, current in currents.items():
        # An off cell draws from its source, so a current that flows back is a broken run.
        if current < 0:
            raise FigureError(f"{where}: {cell} in state {state} returns {current:g} A to its source")
        figures[f"{cell}_{state}_na"] = current * 1e9
    _, current = worst_state(currents, cell)
    figures[f"{cell}_worst_na"] = current * 1e9
    return current


def leakage(values, vdd=None, where="leakage"):
    figures = {}
    worst = {key: standby(values, figures, key, cell, STATES, where) for key, cell in CELLS.items()}
    figures["inv_4_ratio"] = worst["inv"] / worst["cmos"]
    figures["inv_4_stock_ratio"] = worst["inv"] / worst["stock"]

    nand = {key: standby(values, figures, key, cell, NAND2_STATES, where) for key, cell in NAND2.items()}
    figures["nand2_4_ratio"] = nand["nand"] / nand["nandcmos"]
    return figures


def register_leakage(values, vdd, where="leakage"):
    figures = {}
    registers = REGISTERS | STOCK_REGISTER
    for key, cell in registers.items():
        check_latches(values, vdd, key, cell, where)
    worst = {key: standby(values, figures, key, cell, REGISTER_STATES, where) for key, cell in registers.items()}
    figures["dfrbp_4_ratio"] = worst["dfrbp"] / worst["dfrbpcmos"]
    figures["dfrbp_4_stock_ratio"] = worst["dfrbp"] / worst["dfrbpstock"]
    return figures


def all_leakage(values, vdd, where="leakage"):
    return leakage(values, vdd, where) | register_leakage(values, vdd, where)


BENCHES = {"delay": delay, "ring": ring, "levels": all_levels, "leakage": all_leakage}


# COMMAND

def corner_vdd():
    word = os.environ.get("SIGNOFF_VDD")
    if not word:
        raise FigureError("SIGNOFF_VDD is not set")
    try:
        return positive("SIGNOFF_VDD", float(word))
    except ValueError as error:
        raise FigureError(f"SIGNOFF_VDD is not a number: {word}") from error


def post(benches, argv=None, repeats=None):
    """A bench's post script: reads the run's log, prints its figures, and returns 1 on an error.
    benches maps a bench to its function; repeats a bench to the names that its search repeats."""
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        log = args.log
        if not log:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FigureError("SIGNOFF_DIR is not set and no --log was given")
            log = os.path.join(folder, "run.log")
        values = read_log(log, (repeats or {}).get(args.bench, ()))
        figures = benches[args.bench](values, corner_vdd(), log)
    except FigureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return post(BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
