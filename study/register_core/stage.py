#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

BUILD = ROOT / "build" / "study" / "register_core" / "stage"
SNAPSHOT = BUILD / "benches_snapshot"
SFCELLS = ROOT / "target" / "release" / "sfcells"
LIMITS = "signoff/sfcells.limits.toml"
TWIN, NCMOS = "sf_dfrbp_4_cmos", "sf_dfrbp_4"
REGISTERS = (NCMOS, TWIN)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MAX_JOBS = 4
CHARGE_BENCH = "stagecharge"
STAGE_DEVICE = re.compile(r"X(MPP|MPD|MPU|NX_\w+|NG_\w+)$")
INSTANCES = {NCMOS: "xdfrbp", TWIN: "xdfrbpcmos"}


# GRID FILE

def window(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise SweepError(f"grid file: {where} must be [start, end] in ns")
    start, end = (sweep.number(item, where) for item in value)
    if end <= start:
        raise SweepError(f"grid file: {where} ends before it starts")
    return start, end


def load_grid(text):
    """The grid, objective and charge settings from the text of a grid file. Anything garbled raises."""
    try:
        grid = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"grid file: {error}") from error
    sweep.expect(grid, ["objective", "bench", "run", "fingers", "twin", "charge"], "the file")

    objective = grid["objective"]
    sweep.expect(objective, ["figure", "corner", "load", "flat", "confirm"], "[objective]")
    for key in ("figure", "corner", "load"):
        sweep.words([objective[key]], f"objective.{key}")
    flat = sweep.number(objective["flat"], "objective.flat", -1e-12)
    if flat >= 0.1:
        raise SweepError(f"grid file: objective.flat = {flat:g} is a fraction under 0.1")
    sweep.words(objective["confirm"], "objective.confirm", empty=True)
    if objective["corner"] in objective["confirm"]:
        raise SweepError("grid file: objective.confirm repeats the objective's corner")

    bench = grid["bench"]
    sweep.expect(bench, ["name", "loads"], "[bench]")
    sweep.words([bench["name"]], "bench.name")
    sweep.words(bench["loads"], "bench.loads")
    if objective["load"] not in bench["loads"]:
        raise SweepError(f"grid file: the objective's load {objective['load']} is not a load of the bench")

    sweep.expect(grid["run"], ["jobs"], "[run]")
    jobs = grid["run"]["jobs"]
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise SweepError(f"grid file: run.jobs = {jobs!r} is not a count from 1 to {MAX_JOBS}")

    sweep.expect(grid["fingers"], ["nmos_max", "pmos_max", "grid"], "[fingers]")
    for key, value in grid["fingers"].items():
        sweep.number(value, f"fingers.{key}")

    sweep.expect(grid["twin"], ["xmpd", "pmos_ratio"], "[twin]")
    sweep.rising_list(grid["twin"]["xmpd"], "twin.xmpd", 0.0, 1)
    sweep.rising_list(grid["twin"]["pmos_ratio"], "twin.pmos_ratio", 0.0, 1)

    charge = grid["charge"]
    sweep.expect(charge, ["corner", "load", "low", "high", "factors", "pins"], "[charge]")
    sweep.words([charge["corner"], charge["load"]], "charge corner and load")
    low, high = sweep.number(charge["low"], "charge.low"), sweep.number(charge["high"], "charge.high")
    if not low < 1.0 < high:
        raise SweepError("grid file: charge.low and charge.high must bracket 1")
    sweep.rising_list(charge["factors"], "charge.factors", 0.0, 1)
    if not isinstance(charge["pins"], dict) or "S" not in charge["pins"]:
        raise SweepError("grid file: [charge.pins] must hold S")
    for pin, windows in charge["pins"].items():
        sweep.expect(windows, ["rise", "fall"], f"[charge.pins.{pin}]")
        for edge in ("rise", "fall"):
            window(windows[edge], f"charge.pins.{pin}.{edge}")

    for xmpd in grid["twin"]["xmpd"]:
        for ratio in grid["twin"]["pmos_ratio"]:
            twin_widths(grid, xmpd, ratio)
    return grid


# STAGE WIDTHS

def drawn(width, max_finger, step, where):
    """Total width and finger count: the fewest fingers of at most max_finger, each on the step grid."""
    count = max(1, math.ceil(width / max_finger - 1e-9))
    finger = round(width / count / step) * step
    total = finger * count
    if finger > max_finger + 1e-9 or finger <= 0:
        raise SweepError(f"{where}: {count} fingers of {finger:.3f} um do not fit the row")
    return round(total, 3), count


def twin_widths(grid, xmpd, ratio):
    """(XMPP width, fingers, XMPD width, fingers) of a twin point."""
    fingers = grid["fingers"]
    pmos = drawn(xmpd * ratio, fingers["pmos_max"], fingers["grid"], f"XMPP {xmpd * ratio:.3f} um")
    nmos = drawn(xmpd, fingers["nmos_max"], fingers["grid"], f"XMPD {xmpd:.3f} um")
    return (*pmos, *nmos)


def device_size(text, name):
    lines = [line.split() for line in text.splitlines() if line.split() and line.split()[0].upper() == name]
    if len(lines) != 1:
        raise SweepError(f"the schematic holds {len(lines)} lines of {name}, not one")
    params = dict(token.lower().split("=", 1) for token in lines[0][6:] if "=" in token)
    try:
        return float(params["w"].rstrip("u")), int(params.get("ng", "1"))
    except (KeyError, ValueError) as error:
        raise SweepError(f"{name} has no readable width") from error


def scaled_widths(grid, committed, factor):
    """(XMPP width, fingers, XMPD width, fingers) of sf_dfrbp_4 with both scaled by factor."""
    fingers = grid["fingers"]
    mpp, _ = device_size(committed, "XMPP")
    mpd, _ = device_size(committed, "XMPD")
    pmos = drawn(mpp * factor, fingers["pmos_max"], fingers["grid"], f"XMPP x {factor:g}")
    nmos = drawn(mpd * factor, fingers["nmos_max"], fingers["grid"], f"XMPD x {factor:g}")
    return (*pmos, *nmos)


def with_stage(text, widths):
    mpp, mpp_ng, mpd, mpd_ng = widths
    for name, model, width, count in (("XMPP", PMOS, mpp, mpp_ng), ("XMPD", NMOS, mpd, mpd_ng)):
        text = sweep.resize(text, name, model, width, count)
        # resize writes 0.01 um, and a finger on the 5 nm grid can need 0.005 um more
        text = re.sub(rf"(?m)^({name} .*?)w=[0-9.]+u", lambda match: f"{match.group(1)}w={width:g}u", text)
        if device_size(text, name) != (width, count):
            raise SweepError(f"{name} reads back as {device_size(text, name)}, not {width:g} um in {count}")
    return text


def pick_twin(points, flat):
    """The point of least delay among those that ran, or within flat (a fraction) of it the one of least
    XMPP + XMPD. Returns the pick and the points of the flat optimum."""
    for point in points:
        point["missed"] = []
        point["core_um"] = round(point["widths"][0] + point["widths"][2], 3)
        if point.get("status") == "ok":
            delay = point.get("delay")
            if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
                point["status"] = "failed: no delay"
            else:
                point["delay"] = float(delay)
    return sweep.pick(points, flat)


# SPLIT SCHEMATICS

def split(text, pins):
    """The schematic with every stage device's gate on a pin moved to its own net, joined to the core's
    net through a 0 V source vsplit_PIN. A stage device with a drain, source or body on a pin, or a pin
    that no stage device loads, raises."""
    lines = text.splitlines()
    found = {pin: 0 for pin in pins}
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SweepError("the schematic must hold exactly one subcircuit")
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and STAGE_DEVICE.match(tokens[0].upper()):
            if len(tokens) < 6:
                raise SweepError(f"{tokens[0]} has too few terminals")
            for position in (1, 3, 4):
                if tokens[position] in pins:
                    raise SweepError(f"{tokens[0]} has a drain, source or body on {tokens[position]}")
            if tokens[2] in pins:
                found[tokens[2]] += 1
                tokens[2] = f"{tokens[2]}_stage"
                line = " ".join(tokens)
        out.append(line)
    unloaded = [pin for pin, count in found.items() if not count]
    if unloaded:
        raise SweepError(f"no stage device has its gate on {', '.join(unloaded)}")
    index = next(index for index, line in enumerate(out) if line.strip().lower().startswith(".ends"))
    out[index:index] = [f"vsplit_{pin} {pin} {pin}_stage 0" for pin in pins]
    return "\n".join(out) + "\n", found


def charge_deck(clk2q, grid, pins_of):
    """The clk2q deck at the charge load, with the charge and level measures of every split pin."""
    charge = grid["charge"]
    if "{cload}" not in clk2q or clk2q.count(".endc") != 1:
        raise SweepError("the clk2q deck has no {cload} or not one .endc")
    lines = []
    for cell, pins in pins_of.items():
        instance = INSTANCES[cell]
        for pin in pins:
            for edge in ("rise", "fall"):
                start, end = charge["pins"][pin][edge]
                name = f"{pin}_{edge}_{instance}".lower()
                lines.append(f"meas tran q{name} integ i(v.{instance}.vsplit_{pin}) from={start}n to={end}n")
                lines.append(f"meas tran v0{name} find v({instance}.{pin}) at={start}n")
                lines.append(f"meas tran v1{name} find v({instance}.{pin}) at={end}n")
    deck = clk2q.replace("{cload}", charge["load"])
    deck = deck.replace(".endc", "* STAGE INPUT CHARGE\n" + "\n".join(lines) + "\n.endc")
    first, rest = deck.split("\n", 1)
    return f"* stagecharge: stage input charge of the split registers, from {first.lstrip('* ')}\n{rest}"


def pin_charges(values, grid, instance, pins, vdd):
    """Input charge of each pin in fF: half the charge over its rise less that over its fall, over VDD.
    A window whose net does not go from rail to rail fails."""
    found = {}
    for pin in pins:
        charges = {}
        for edge in ("rise", "fall"):
            name = f"{pin}_{edge}_{instance}".lower()
            try:
                charge, before, after = (values[f"{kind}{name}"] for kind in ("q", "v0", "v1"))
            except KeyError as error:
                raise SweepError(f"no measure {error.args[0]}") from error
            if not all(isinstance(value, float) and math.isfinite(value) for value in (charge, before, after)):
                raise SweepError(f"{name}: a measure is not a number")
            low, high = (before, after) if edge == "rise" else (after, before)
            if low > 0.1 * vdd or high < 0.9 * vdd:
                raise SweepError(f"{name}: {pin} goes from {before:.3f} to {after:.3f} V, not rail to rail")
            charges[edge] = charge
        found[pin] = (charges["rise"] - charges["fall"]) / 2 / vdd * 1e15
    return found


def charge_match(ncmos_ff, twin_ff, low, high):
    """Whether the NCMOS stage's input charge lies within low to high of the twin's."""
    for value in (ncmos_ff, twin_ff):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SweepError(f"input charge {value!r} is not a positive number")
    return low <= ncmos_ff / twin_ff <= high


def pick_factor(rows, twin_ff, low, high):
    """The factor whose summed input charge matches the twin's, nearest 1.0 in ratio, or None."""
    matched = [(abs(row["ncmos_ff"] / twin_ff - 1.0), row["factor"], row) for row in rows
               if row.get("status") == "ok" and charge_match(row["ncmos_ff"], twin_ff, low, high)]
    return min(matched, key=lambda item: item[:2])[2] if matched else None


# POINT FOLDERS

def point_toml(benches):
    lines = [f'include = "{LIMITS}"', 'name = "point"', "", "[library]", f"cells = {json.dumps(list(REGISTERS))}",
             'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}/{cell}.spice"', "row = false"]
    for cell in REGISTERS:
        lines += ["", "[[cell]]", f'name = "{cell}"', 'ports = "CLK D RESET_B Q Q_N VDD VSS"', 'parasitics = "rc"']
    for bench, post in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
        if post:
            lines.append(f'post = "{post}"')
    return "\n".join(lines) + "\n"


def make_point(label, kind, schematics, extra=None):
    point = {"label": label, "kind": kind, "schematics": schematics, "runs": {}, **(extra or {})}
    digest = hashlib.sha256()
    for top in (SNAPSHOT, ROOT / "signoff"):
        for path in sorted(top.rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(path.name.encode())
                digest.update(path.read_bytes())
    for cell in REGISTERS:
        digest.update(schematics[cell].encode())
    for name, text in sorted((extra or {}).get("decks", {}).items()):
        digest.update(name.encode())
        digest.update(text.encode())
    digest.update(SFCELLS.read_bytes())
    point["key"] = digest.hexdigest()
    point["folder"] = BUILD / "points" / f"{label}-{point['key'][:10]}"
    return point


def prepare(point, benches):
    folder = point["folder"]
    stamp = folder / "inputs.json"
    if stamp.exists() and json.loads(stamp.read_text()).get("key") == point["key"]:
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copytree(SNAPSHOT, folder / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", folder / "signoff", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells", ignore=shutil.ignore_patterns("__pycache__"))
    for cell in REGISTERS:
        (folder / "cells" / cell / f"{cell}.spice").write_text(point["schematics"][cell])
    for name, text in point.get("decks", {}).items():
        (folder / "benches" / f"{name}.sp").write_text(text)
    (folder / "point.toml").write_text(point_toml(benches))
    stamp.write_text(json.dumps({"label": point["label"], "key": point["key"]}))
    return folder


def run_point(point, runs, grid):
    """Draws and extracts both registers once, then runs each (mode, corner) of the clk2q bench that
    has no good record with the same inputs."""
    folder = prepare(point, [(grid["bench"]["name"], f"python3 benches/timing.py {grid['bench']['name']}")])
    bench, loads = grid["bench"]["name"], grid["bench"]["loads"]
    extracted = False
    for mode, corner in runs:
        path = folder / f"{mode}_{corner}.json"
        if path.exists():
            record = json.loads(path.read_text())
            if record.get("key") == point["key"] and record["status"] == "ok":
                point["runs"][(mode, corner)] = record
                continue
        record = {"key": point["key"], "status": "ok", "figures": {}}
        out = f"build/signoff/{mode}_{corner}"
        try:
            if mode == "extracted" and not extracted:
                sweep.run_step([str(SFCELLS), "draw", "--root", ".", "--out", "build", *REGISTERS], folder,
                               "draw.log")
                sweep.run_step(["signoff", "extract", "point.toml", *REGISTERS, "-j", "1"], folder, "extract.log")
                for cell in REGISTERS:
                    netlist = folder / "build" / "extracted" / f"{cell}.spice"
                    if not netlist.exists() or netlist.stat().st_size == 0:
                        raise SweepError(f"signoff extract wrote no {netlist.name}")
                extracted = True
            command = ["signoff", "sim", "point.toml", bench, "--corner", corner, "-j", "1", "--out", out]
            # signoff sim exits 1 when a row is missed, which is judged here from the figures
            sweep.run_step(command + (["--schematic"] if mode == "schematic" else []), folder,
                           f"{mode}_{corner}.log", allowed=(0, 1))
            record["figures"] = sweep.collect(folder / out, bench, corner, loads)
        except SweepError as error:
            record["status"] = f"failed: {error}"
        path.write_text(json.dumps(record, indent=1))
        point["runs"][(mode, corner)] = record
    return point


def run_charge(point, grid, vdd):
    """Runs the split schematics once in the charge deck and sets the pins' input charges in fF."""
    folder = prepare(point, [(CHARGE_BENCH, None)])
    charge = grid["charge"]
    path = folder / "charge.json"
    if path.exists():
        record = json.loads(path.read_text())
        if record.get("key") == point["key"] and record["status"] == "ok":
            point.update(record["charges"])
            point["status"] = "ok"
            return point
    record = {"key": point["key"], "status": "ok", "charges": {}}
    out = f"build/signoff/charge_{charge['corner']}"
    try:
        sweep.run_step(["signoff", "sim", "point.toml", CHARGE_BENCH, "--corner", charge["corner"], "-j", "1",
                        "--schematic", "--out", out], folder, "charge.log", allowed=(0, 1))
        log = folder / out / "spec" / CHARGE_BENCH / charge["corner"] / "run.log"
        if not log.exists():
            found = sorted((folder / out / "spec" / CHARGE_BENCH).glob("*/run.log"))
            if len(found) != 1:
                raise SweepError(f"{len(found)} run logs of {CHARGE_BENCH}, not one")
            log = found[0]
        try:
            values = sweep.bench_figures.read_log(log)
        except sweep.bench_figures.FigureError as error:
            raise SweepError(str(error)) from error
        for cell, pins in point["pins"].items():
            by_pin = pin_charges(values, grid, INSTANCES[cell], pins, vdd)
            record["charges"][f"{cell}_pins_ff"] = by_pin
            record["charges"][f"{cell}_ff"] = sum(by_pin.values())
    except SweepError as error:
        record["status"] = f"failed: {error}"
    path.write_text(json.dumps(record, indent=1))
    point.update(record["charges"])
    point["status"] = record["status"]
    return point


def run_all(points, work, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(work, points))


# TABLES

def value(point, mode, corner, load, name, bench="clk2q"):
    record = point["runs"].get((mode, corner))
    if record is None or record["status"] != "ok":
        return None
    return record["figures"].get(f"{bench}/{corner}_cload_{load}", {}).get(name)


def status(point, mode, corner):
    record = point["runs"].get((mode, corner))
    return "not run" if record is None else record["status"]


def text_of(number, form=".1f"):
    return "" if number is None else format(number, form)


COLUMNS = ["label", "kind", "folder", "xmpp_um", "xmpp_ng", "xmpd_um", "xmpd_ng", "stage_um", "role", "status"]


def write_results(path, points, corners, loads, grid_name):
    columns = list(COLUMNS)
    for corner in corners:
        columns += [f"{corner}_status"]
        for register, short in ((TWIN, "twin"), (NCMOS, "ncmos")):
            columns += [f"{corner}_{short}_td_{load}_ps" for load in loads]
            columns += [f"{corner}_{short}_rise_1p_ps", f"{corner}_{short}_fall_1p_ps"]
        columns += [f"{corner}_speedup_{load}_pct" for load in loads]
    columns += ["twin_cin_ff", "ncmos_cin_ff", "ncmos_s_ff", "ncmos_m2_ff", "ncmos_cp_ff", "cin_ratio"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by study/register_core/stage.py from {grid_name}; extracted layouts, input "
                     "charge on the schematics\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for point in points:
            mpp, mpp_ng, mpd, mpd_ng = point["widths"]
            row = [point["label"], point["kind"], point["folder"].name, f"{mpp:.2f}", mpp_ng, f"{mpd:.2f}", mpd_ng,
                   f"{mpp + mpd:.2f}", point.get("role", ""), point.get("status", "")]
            for corner in corners:
                row.append(status(point, "extracted", corner) if point["runs"] else "")
                for register in (TWIN, NCMOS):
                    row += [text_of(value(point, "extracted", corner, load, f"{register}_td_ps"), ".2f")
                            for load in loads]
                    row += [text_of(value(point, "extracted", corner, "1p", f"{register}_{edge}_ps"), ".2f")
                            for edge in ("trise", "tfall")]
                row += [text_of(point.get("speedup", {}).get((corner, load)), ".2f") for load in loads]
            pins = point.get(f"{NCMOS}_pins_ff", {})
            row += [text_of(point.get(f"{TWIN}_ff"), ".2f"), text_of(point.get(f"{NCMOS}_ff"), ".2f")]
            row += [text_of(pins.get(pin), ".2f") for pin in ("S", "m2", "cp")]
            row.append(text_of(point.get("cin_ratio"), ".4f"))
            writer.writerow(row)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", default=str(HERE / "stage.toml"))
    parser.add_argument("--out", default=str(HERE / "stage_results.csv"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--skip-ncmos", action="store_true", help="stop after the twin's pick and input charge")
    args = parser.parse_args()

    try:
        grid = load_grid(Path(args.grid).read_text())
    except OSError as error:
        sys.exit(f"cannot read the grid file: {error}")
    except SweepError as error:
        sys.exit(str(error))
    jobs = args.jobs or grid["run"]["jobs"]
    if not 1 <= jobs <= MAX_JOBS:
        sys.exit(f"--jobs {jobs}: at most {MAX_JOBS} runs at once")
    if not SFCELLS.exists():
        sys.exit(f"{SFCELLS} is missing: run cargo build --release")

    # The clk2q deck and its post script are copied once and kept, so that every point runs the same deck.
    if not (SNAPSHOT / "clk2q.sp").exists() or not (SNAPSHOT / "timing.py").exists():
        BUILD.mkdir(parents=True, exist_ok=True)
        shutil.copytree(ROOT / "benches", SNAPSHOT, dirs_exist_ok=True, ignore=shutil.ignore_patterns("__pycache__"))
    print(f"benches from {SNAPSHOT}: clk2q.sp {sweep.file_digest(SNAPSHOT / 'clk2q.sp')[:12]}, "
          f"timing.py {sweep.file_digest(SNAPSHOT / 'timing.py')[:12]}", flush=True)

    objective = grid["objective"]
    bench, loads = grid["bench"]["name"], grid["bench"]["loads"]
    corners = [objective["corner"], *objective["confirm"]]
    committed = {cell: (ROOT / "cells" / cell / f"{cell}.spice").read_text() for cell in REGISTERS}
    vdd = {corner["name"]: corner["vdd"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}
    if grid["charge"]["corner"] not in vdd:
        sys.exit(f"no corner {grid['charge']['corner']} in {LIMITS}")

    # TWIN GRID
    points = []
    for xmpd in grid["twin"]["xmpd"]:
        for ratio in grid["twin"]["pmos_ratio"]:
            widths = twin_widths(grid, xmpd, ratio)
            schematics = {NCMOS: committed[NCMOS], TWIN: with_stage(committed[TWIN], widths)}
            points.append(make_point(f"twin_n{xmpd:g}_r{ratio:g}", "twin", schematics, {"widths": widths}))
    print(f"twin grid: {len(points)} points, {bench} at {objective['corner']} on extracted layouts, {jobs} at once",
          flush=True)
    run_all(points, lambda point: run_point(point, [("extracted", objective["corner"])], grid), jobs)
    for point in points:
        print(f"  {point['label']}: {status(point, 'extracted', objective['corner'])}", flush=True)
        point["status"] = status(point, "extracted", objective["corner"])
        delay = value(point, "extracted", objective["corner"], objective["load"], objective["figure"])
        if point["status"] == "ok":
            point["delay"] = delay
    chosen, optimum = pick_twin(points, objective["flat"])
    chosen["role"] = "pick"
    for point in optimum:
        if point is not chosen:
            point["role"] = "flat"
    print(f"pick {chosen['label']}: {chosen['delay']:.1f} ps; {len(optimum)} points within "
          f"{100 * objective['flat']:g} percent of the least delay", flush=True)
    run_point(chosen, [("extracted", corner) for corner in corners], grid)

    # INPUT CHARGE ON THE SCHEMATICS
    charge = grid["charge"]
    pins = list(charge["pins"])
    clk2q = (SNAPSHOT / "clk2q.sp").read_text()
    twin_split, _ = split(chosen["schematics"][TWIN], ["S"])
    factors = []
    for factor in charge["factors"]:
        widths = scaled_widths(grid, committed[NCMOS], factor)
        ncmos_text = with_stage(committed[NCMOS], widths)
        ncmos_split, _ = split(ncmos_text, pins)
        pins_of = {NCMOS: pins, TWIN: ["S"]}
        point = make_point(f"charge_x{factor:.2f}", "charge", {NCMOS: ncmos_split, TWIN: twin_split},
                           {"widths": widths, "factor": factor, "pins": pins_of, "ncmos_schematic": ncmos_text,
                            "decks": {CHARGE_BENCH: charge_deck(clk2q, grid, pins_of)}})
        factors.append(point)
    print(f"input charge: {len(factors)} factors on the schematics at {charge['corner']}, {charge['load']}", flush=True)
    run_all(factors, lambda point: run_charge(point, grid, vdd[charge["corner"]]), jobs)
    twin_values = [point[f"{TWIN}_ff"] for point in factors if point["status"] == "ok"]
    if not twin_values:
        sys.exit("no charge run finished: " + "; ".join(f"{p['label']} {p['status']}" for p in factors))
    twin_ff = sum(twin_values) / len(twin_values)
    chosen[f"{TWIN}_ff"] = twin_ff
    for point in factors:
        if point["status"] == "ok":
            point["ncmos_ff"] = point[f"{NCMOS}_ff"]
            point["cin_ratio"] = point["ncmos_ff"] / twin_ff
    matched = pick_factor(factors, twin_ff, charge["low"], charge["high"])

    print("\nInput charge, measured on the schematics (not on drawn study cells), charge over swing at "
          f"{charge['corner']} and {charge['load']}")
    print(f"twin {chosen['label']}: S {twin_ff:.2f} fF (spread {max(twin_values) - min(twin_values):.3f} fF "
          f"over {len(twin_values)} runs)")
    print(f"{'factor':>6} {'XMPP':>12} {'XMPD':>12} | {'S':>7} {'m2':>6} {'cp':>6} {'sum':>7} {'ratio':>6} | status")
    for point in factors:
        mpp, mpp_ng, mpd, mpd_ng = point["widths"]
        by_pin = point.get(f"{NCMOS}_pins_ff", {})
        print(f"{point['factor']:6.2f} {mpp:7.2f} / {mpp_ng} {mpd:7.2f} / {mpd_ng} | "
              f"{text_of(by_pin.get('S'), '7.2f'):>7} {text_of(by_pin.get('m2'), '6.2f'):>6} "
              f"{text_of(by_pin.get('cp'), '6.2f'):>6} {text_of(point.get(f'{NCMOS}_ff'), '7.2f'):>7} "
              f"{text_of(point.get('cin_ratio'), '6.3f'):>6} | {point['status']}"
              f"{'  matched' if point is matched else ''}")

    # NCMOS POINT ON EXTRACTED LAYOUTS
    rows = points + factors
    if matched is None:
        print(f"no factor lies within {charge['low']:g} to {charge['high']:g} of the twin's input charge")
    elif not args.skip_ncmos:
        matched["role"] = "matched"
        schematics = {NCMOS: matched["ncmos_schematic"], TWIN: chosen["schematics"][TWIN]}
        ncmos = make_point(f"ncmos_x{matched['factor']:.2f}", "ncmos", schematics,
                           {"widths": matched["widths"], "factor": matched["factor"], "role": "ncmos check"})
        run_point(ncmos, [("extracted", corner) for corner in corners], grid)
        ncmos["status"] = status(ncmos, "extracted", objective["corner"])
        ncmos["speedup"] = {}
        for corner in corners:
            for load in loads:
                # the point's own deck holds the picked twin too, so the bench's speedup_pct compares the two
                ncmos["speedup"][(corner, load)] = value(ncmos, "extracted", corner, load, "speedup_pct")
        for key in (f"{NCMOS}_ff", f"{NCMOS}_pins_ff", "cin_ratio"):
            if key in matched:
                ncmos[key] = matched[key]
        rows.append(ncmos)
        print(f"\nNCMOS x {matched['factor']:.2f} against twin {chosen['label']}, extracted layouts")
        for corner in corners:
            print(f"  {corner}: {status(ncmos, 'extracted', corner)}")
            for load in loads:
                print(f"    {load}: sf_dfrbp_4 {text_of(value(ncmos, 'extracted', corner, load, f'{NCMOS}_td_ps'))}"
                      f" ps, twin {text_of(value(ncmos, 'extracted', corner, load, f'{TWIN}_td_ps'))} ps "
                      f"(grid run {text_of(value(chosen, 'extracted', corner, load, f'{TWIN}_td_ps'))}), "
                      f"speed-up {text_of(ncmos['speedup'].get((corner, load)), '.1f')} percent")

    # TWIN TABLE
    for point in points:
        point.setdefault("speedup", {})
    print(f"\ntwin grid, extracted, {objective['corner']} (average CLK to Q of the twin in ps)")
    print(f"{'point':18} {'XMPP':>12} {'XMPD':>12} {'stage':>6} | {'0.3p':>6} {'0.5p':>6} {'1p':>6} "
          f"{'rise':>6} {'fall':>6} | role / status")
    for point in points:
        mpp, mpp_ng, mpd, mpd_ng = point["widths"]
        get = lambda load, name=f"{TWIN}_td_ps": value(point, "extracted", objective["corner"], load, name)  # noqa: E731
        print(f"{point['label']:18} {mpp:7.2f} / {mpp_ng} {mpd:7.2f} / {mpd_ng} {mpp + mpd:6.2f} | "
              f"{text_of(get('0.3p')):>6} {text_of(get('0.5p')):>6} {text_of(get('1p')):>6} "
              f"{text_of(get('1p', f'{TWIN}_trise_ps')):>6} {text_of(get('1p', f'{TWIN}_tfall_ps')):>6} | "
              f"{point.get('role', '')} {'' if point['status'] == 'ok' else point['status']}")
    for corner in objective["confirm"]:
        print(f"pick at {corner}: " + ", ".join(
            f"{load} {text_of(value(chosen, 'extracted', corner, load, f'{TWIN}_td_ps'))} ps" for load in loads))

    write_results(Path(args.out), rows, corners, loads, Path(args.grid).name)
    print(f"\npick {chosen['label']}: XMPP {chosen['widths'][0]:.2f} um in {chosen['widths'][1]}, XMPD "
          f"{chosen['widths'][2]:.2f} um in {chosen['widths'][3]}, {chosen['delay']:.1f} ps at "
          f"{objective['corner']} and {objective['load']}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
