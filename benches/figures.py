import argparse
import math
import os
import re
import sys
from pathlib import Path

CELLS = {"inv": "sf_inv_4", "cmos": "sf_inv_4_cmos", "stock": "sg13g2_inv_4"}
LONG_NET = {"invl": "sf_inv_4", "cmosl": "sf_inv_4_cmos"}  # far end of the Metal4 line
STATES = ("a0", "a1")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


# RUN LOG

def read_log(path):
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

def delay(values, vdd, where="delay"):
    figures = {}
    cells = {}
    for key, cell in CELLS.items():
        names = [f"{what}_{key}" for what in
                 ("trise", "tfall", "t90", "slewr", "slewf", "rcvr", "rcvf", "qa_rise", "qa_fall", "qdd")]
        trise, tfall, t90, slewr, slewf, rcvr, rcvf, qrise, qfall, qdd = need(values, names, where)
        for name, value in zip(names[:7], (trise, tfall, t90, slewr, slewf, rcvr, rcvf)):
            positive(name, value)
        figure = {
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
        cells[key] = figure
        figures.update({f"{cell}_{name}": value for name, value in figure.items()})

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


# LEVELS

def levels(values, vdd, where="levels"):
    figures = {}
    prefix = {"inv": "inv_4", "cmos": "inv_4_cmos", "stock": "sg13g2_inv_4"}
    for key, name in prefix.items():
        high, low = need(values, [f"high_{key}", f"low_{key}"], where)
        figures[f"{name}_high_frac"] = high / vdd
        figures[f"{name}_low_frac"] = low / vdd
    return figures


# LEAKAGE

def worst_state(currents, cell):
    state = max(currents, key=lambda name: currents[name])
    return state, positive(f"worst-state current of {cell}", currents[state])


def leakage(values, vdd=None, where="leakage"):
    figures = {}
    worst = {}
    for key, cell in CELLS.items():
        names = [f"idd_{key}_{state}" for state in STATES]
        currents = dict(zip(STATES, need(values, names, where)))
        for state, current in currents.items():
            # An off cell draws from its source, so a current that flows back is a broken run.
            if current < 0:
                raise FigureError(f"{where}: {cell} with A {state} returns {current:g} A to its source")
            figures[f"{cell}_{state}_na"] = current * 1e9
        worst[key] = worst_state(currents, cell)
        figures[f"{cell}_worst_na"] = worst[key][1] * 1e9
    figures["inv_4_ratio"] = worst["inv"][1] / worst["cmos"][1]
    figures["inv_4_stock_ratio"] = worst["inv"][1] / worst["stock"][1]
    return figures


BENCHES = {"delay": delay, "ring": ring, "levels": levels, "leakage": leakage}


# COMMAND

def corner_vdd():
    word = os.environ.get("SIGNOFF_VDD")
    if not word:
        raise FigureError("SIGNOFF_VDD is not set")
    try:
        return positive("SIGNOFF_VDD", float(word))
    except ValueError as error:
        raise FigureError(f"SIGNOFF_VDD is not a number: {word}") from error


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        log = args.log
        if not log:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FigureError("SIGNOFF_DIR is not set and no --log was given")
            log = os.path.join(folder, "run.log")
        figures = BENCHES[args.bench](read_log(log), corner_vdd(), log)
    except FigureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
