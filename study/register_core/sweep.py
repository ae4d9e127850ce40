#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from benches import figures as bench_figures  # noqa: E402

BUILD = ROOT / "build" / "study" / "register_core" / "sweep"
SFCELLS = ROOT / "target" / "release" / "sfcells"
CONFIG = "signoff/sfcells.toml"
SPEC_FILES = ("signoff/sfcells.limits.toml", "signoff/sfcells.toml")
COPIED = ("benches", "signoff", "cells")
TWIN, NCMOS = "sf_dfrbp_4_cmos", "sf_dfrbp_4"
REGISTERS = (NCMOS, TWIN)
MODELS = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}
MAX_JOBS = 5
LAYOUT_GRID = 0.005  # um, every finger must lie on it
RUN_TIMEOUT = 1800  # s
MODES = ("schematic", "extracted")


class SweepError(Exception):
    pass


# GRID FILE

def expect(table, keys, where):
    if not isinstance(table, dict):
        raise SweepError(f"grid file: {where} is not a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SweepError(f"grid file: {where} has unknown keys {', '.join(unknown)}")
    missing = sorted(set(keys) - set(table))
    if missing:
        raise SweepError(f"grid file: {where} lacks {', '.join(missing)}")


def number(value, where, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise SweepError(f"grid file: {where} = {value!r} is not a number above {low:g}")
    return float(value)


def rising_list(values, where, least, count):
    if not isinstance(values, list) or len(values) < count:
        raise SweepError(f"grid file: {where} must list at least {count} values")
    values = [number(value, where) for value in values]
    if any(later <= early for early, later in zip(values, values[1:])):
        raise SweepError(f"grid file: {where} is not in rising order")
    if values[0] < least - 1e-9:
        raise SweepError(f"grid file: {where} starts at {values[0]:g}, under {least:g}")
    return values


def words(values, where, empty=False):
    if not isinstance(values, list) or (not values and not empty) or not all(
            isinstance(value, str) and value for value in values):
        raise SweepError(f"grid file: {where} must be a list of names")
    return values


def load_grid(text):
    """The grid, objective and constraints from the text of a grid file. Anything garbled raises."""
    try:
        grid = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"grid file: {error}") from error
    expect(grid, ["objective", "bench", "run", "fingers", "axis", "block"], "the file")

    objective = grid["objective"]
    expect(objective, ["figure", "corner", "load", "flat", "constraints"], "[objective]")
    for key in ("figure", "corner", "load"):
        words([objective[key]], f"objective.{key}")
    flat = number(objective["flat"], "objective.flat", -1e-12)
    if flat >= 0.1:
        raise SweepError(f"grid file: objective.flat = {flat:g} is a fraction under 0.1")
    words(objective["constraints"], "objective.constraints", empty=True)

    bench = grid["bench"]
    expect(bench, ["name", "loads", "confirm"], "[bench]")
    words([bench["name"]], "bench.name")
    words(bench["loads"], "bench.loads")
    words(bench["confirm"], "bench.confirm", empty=True)
    if objective["load"] not in bench["loads"]:
        raise SweepError(f"grid file: the objective's load {objective['load']} is not a load of the bench")
    if objective["corner"] in bench["confirm"]:
        raise SweepError(f"grid file: bench.confirm repeats the objective's corner {objective['corner']}")

    expect(grid["run"], ["jobs"], "[run]")
    jobs = grid["run"]["jobs"]
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise SweepError(f"grid file: run.jobs = {jobs!r} is not a count from 1 to {MAX_JOBS}")

    fingers = grid["fingers"]
    expect(fingers, ["nmos_max", "pmos_max", "least"], "[fingers]")
    for key in fingers:
        number(fingers[key], f"fingers.{key}")

    if not isinstance(grid["axis"], dict) or not grid["axis"]:
        raise SweepError("grid file: no [axis.NAME] table")
    seen = set()
    for name, axis in grid["axis"].items():
        expect(axis, ["devices"], f"[axis.{name}]")
        for device in words(axis["devices"], f"axis.{name}.devices"):
            if not re.fullmatch(r"X[A-Z0-9]+", device) or device in seen:
                raise SweepError(f"grid file: axis.{name} names {device}, not a new device stage")
            seen.add(device)

    if not isinstance(grid.get("block"), list) or not grid["block"]:
        raise SweepError("grid file: no [[block]] of points")
    for index, block in enumerate(grid["block"], 1):
        expect(block, list(grid["axis"]), f"block {index}")
        for name in grid["axis"]:
            where = f"block {index}, {name}"
            expect(block[name], ["nmos", "pmos_ratio"], where)
            rising_list(block[name]["nmos"], f"{where}.nmos", fingers["least"], 1)
            rising_list(block[name]["pmos_ratio"], f"{where}.pmos_ratio", 0.0, 1)
            for nmos in block[name]["nmos"]:
                for ratio in block[name]["pmos_ratio"]:
                    device_widths(fingers, name, nmos, ratio)
    for name in grid["axis"]:
        widths = {nmos for block in grid["block"] for nmos in block[name]["nmos"]}
        if len(widths) < 3:
            raise SweepError(f"grid file: axis {name} has {len(widths)} widths over all blocks, not three or more")
    return grid


def dimensions(grid):
    """Every (name, values) that the grid varies or fixes, each over all its blocks, in the order of the file."""
    found = []
    for name in grid["axis"]:
        for key in ("nmos", "pmos_ratio"):
            found.append((f"{name}.{key}", sorted({value for block in grid["block"] for value in block[name][key]})))
    return found


# SCHEMATICS

def finger_count(width, max_finger, where):
    count = max(1, math.ceil(width / max_finger - 1e-9))
    finger = width / count
    if abs(round(finger / LAYOUT_GRID) * LAYOUT_GRID - finger) > 1e-9:
        raise SweepError(f"{where}: {count} fingers of {finger:.4f} um are off the {LAYOUT_GRID} um grid")
    return count


def device_widths(fingers, name, nmos, ratio):
    """NMOS width and finger count, then PMOS width and finger count, of one axis."""
    pmos = round(nmos * ratio, 2)
    if pmos < fingers["least"] - 1e-9:
        raise SweepError(f"axis {name}: PMOS {pmos:.2f} um is under the least width")
    return (nmos, finger_count(nmos, fingers["nmos_max"], f"axis {name} NMOS {nmos:g} um"),
            pmos, finger_count(pmos, fingers["pmos_max"], f"axis {name} PMOS {pmos:g} um"))


def axis_widths(grid, sizes):
    """Widths and finger counts of each axis, as {axis: (nmos, nmos_ng, pmos, pmos_ng)}."""
    return {name: device_widths(grid["fingers"], name, sizes[f"{name}.nmos"], sizes[f"{name}.pmos_ratio"])
            for name in grid["axis"]}


def core_width(grid, widths):
    """Total gate width of the axis devices, NMOS and PMOS, in um."""
    return round(sum(len(grid["axis"][name]["devices"]) * (nmos + pmos)
                     for name, (nmos, _, pmos, _) in widths.items()), 2)


def resize(text, name, model, width, count):
    """The schematic with device name at the width and finger count given. Exactly one line must hold it."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == name]
    if len(hits) != 1:
        raise SweepError(f"the schematic holds {len(hits)} lines of {name}, not one")
    tokens = lines[hits[0]].split()
    if len(tokens) < 6 or tokens[5] != model:
        raise SweepError(f"{name} is not an {model}")
    changed = {"w": False, "ng": False}
    for index, token in enumerate(tokens):
        key = token.split("=", 1)[0].lower()
        if key == "w":
            tokens[index] = f"w={width:.2f}u"
            changed["w"] = True
        elif key == "ng":
            tokens[index] = f"ng={count}"
            changed["ng"] = True
    if not all(changed.values()):
        raise SweepError(f"{name} has no {' and no '.join(key for key, done in changed.items() if not done)} to set")
    lines[hits[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def schematic_of(text, grid, widths):
    for name, (nmos, nmos_ng, pmos, pmos_ng) in widths.items():
        for device in grid["axis"][name]["devices"]:
            text = resize(text, f"{device}_N", MODELS["N"], nmos, nmos_ng)
            text = resize(text, f"{device}_P", MODELS["P"], pmos, pmos_ng)
    return text


def read_widths(text, grid):
    """Widths of the axis devices as a schematic holds them, in the form of axis_widths."""
    found = {}
    for name, axis in grid["axis"].items():
        seen = set()
        for device in axis["devices"]:
            sizes = []
            for side in ("N", "P"):
                line = [line.split() for line in text.splitlines()
                        if line.split() and line.split()[0].upper() == f"{device}_{side}"]
                if len(line) != 1:
                    raise SweepError(f"the schematic holds {len(line)} lines of {device}_{side}, not one")
                params = dict(token.lower().split("=", 1) for token in line[0][6:] if "=" in token)
                try:
                    sizes += [float(params["w"].rstrip("u")), int(params.get("ng", "1"))]
                except (KeyError, ValueError) as error:
                    raise SweepError(f"{device}_{side} has no readable width") from error
            seen.add(tuple(sizes))
        if len(seen) != 1:
            raise SweepError(f"axis {name}: the devices {', '.join(axis['devices'])} differ in size")
        found[name] = seen.pop()
    return found


# POINTS

def label_of(grid, sizes):
    return "_".join(f"{name}{sizes[name + '.nmos']:g}r{sizes[name + '.pmos_ratio']:g}" for name in grid["axis"])


def grid_points(grid, committed):
    """Every point of the blocks, once, with both schematics, its widths and its core width."""
    names = [name for name, _ in dimensions(grid)]
    points = {}
    for block in grid["block"]:
        ranges = [block[name.split(".")[0]][name.split(".")[1]] for name in names]
        for values in itertools.product(*ranges):
            sizes = dict(zip(names, values))
            label = label_of(grid, sizes)
            if label in points:
                continue
            widths = axis_widths(grid, sizes)
            points[label] = {
                "label": label, "kind": "grid", "sizes": sizes, "widths": widths, "core_um": core_width(grid, widths),
                "schematics": {cell: schematic_of(committed[cell], grid, widths) for cell in REGISTERS},
            }
    return list(points.values())


def reference_point(grid, committed):
    """The committed schematics as they stand, run beside the grid."""
    widths = {cell: read_widths(committed[cell], grid) for cell in REGISTERS}
    if widths[NCMOS] != widths[TWIN]:
        raise SweepError("the committed registers differ in their core devices")
    return {"label": "committed", "kind": "reference", "sizes": {}, "widths": widths[TWIN],
            "core_um": core_width(grid, widths[TWIN]), "schematics": dict(committed)}


def committed_schematics(revision):
    """Both register schematics as the revision holds them, so that an edit in the working tree
    does not move the base of the study."""
    found = {}
    for cell in REGISTERS:
        result = subprocess.run(["git", "show", f"{revision}:cells/{cell}/{cell}.spice"], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or not result.stdout.strip():
            raise SweepError(f"git show {revision}:cells/{cell}/{cell}.spice failed: {result.stderr.strip()}")
        found[cell] = result.stdout
    return found


def revision_of(revision):
    result = subprocess.run(["git", "rev-parse", "--short", revision], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git rev-parse {revision} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def tree_digest(committed):
    """Digest of the benches, sign-off files and cells that every point copies, with the register
    schematics of the base revision in place of the working tree's."""
    own = {Path("cells") / cell / f"{cell}.spice": cell for cell in REGISTERS}
    digest = hashlib.sha256()
    for top in COPIED:
        for path in sorted((ROOT / top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                relative = path.relative_to(ROOT)
                digest.update(str(relative).encode())
                digest.update(committed[own[relative]].encode() if relative in own else path.read_bytes())
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def place(point, tree):
    digest = hashlib.sha256(tree.encode())
    for cell in REGISTERS:
        digest.update(point["schematics"][cell].encode())
    point["key"] = digest.hexdigest()
    point["folder"] = BUILD / "points" / f"{point['label']}-{point['key'][:10]}"
    point.setdefault("runs", {})
    return point


# RUNS

def run_step(command, folder, log, allowed=(0,)):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(folder / log, "w") as out:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                    timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{' '.join(command[:2])} ran past {RUN_TIMEOUT} s") from error
    if result.returncode not in allowed:
        raise SweepError(f"{' '.join(command[:2])} exited {result.returncode}: {last_line(folder / log)}")


def last_line(path):
    try:
        lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return f"no {Path(path).name}"
    return lines[-1].strip() if lines else f"{Path(path).name} is empty"


def collect(out, bench, corner, loads):
    """Figures of each load's run, from the post script's log. A run that printed none fails."""
    found = {}
    for load in loads:
        log = out / "spec" / bench / f"{corner}_cload_{load}" / "post.log"
        try:
            values = bench_figures.read_log(log)
        except bench_figures.FigureError as error:
            raise SweepError(str(error)) from error
        if not values:
            raise SweepError(f"{corner} {load}: the post script refused the run: {last_line(log)}")
        found[f"{bench}/{corner}_cload_{load}"] = values
    return found


def prepare(point):
    """The point's own folder with a copy of the benches, sign-off files and cells, and its schematics."""
    folder = point["folder"]
    stamp = folder / "inputs.json"
    if stamp.exists() and json.loads(stamp.read_text()).get("key") == point["key"]:
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for top in COPIED:
        shutil.copytree(ROOT / top, folder / top, ignore=shutil.ignore_patterns("__pycache__"))
    for cell in REGISTERS:
        (folder / "cells" / cell / f"{cell}.spice").write_text(point["schematics"][cell])
    stamp.write_text(json.dumps({"label": point["label"], "key": point["key"]}))
    return folder


def run_key(point, mode, binary):
    return point["key"] + (binary if mode == "extracted" else "")


def cached(point, mode, corner, binary):
    path = point["folder"] / f"{mode}_{corner}.json"
    if not path.exists():
        return None
    record = json.loads(path.read_text())
    return record if record.get("key") == run_key(point, mode, binary) else None


def draw_and_extract(folder):
    run_step([str(SFCELLS), "draw", "--root", ".", "--out", "build", *REGISTERS], folder, "draw.log")
    run_step(["signoff", "extract", CONFIG, *REGISTERS, "-j", "1", "--out", "build/signoff/extract"], folder,
             "extract.log")
    for cell in REGISTERS:
        netlist = folder / "build" / "extracted" / f"{cell}.spice"
        if not netlist.exists() or netlist.stat().st_size == 0:
            raise SweepError(f"signoff extract wrote no {netlist.name}")


def simulate(point, runs, bench, loads, binary):
    """Runs each (mode, corner) of the point that has no good record for the same inputs."""
    folder = prepare(point)
    drawn = False
    for mode, corner in runs:
        record = cached(point, mode, corner, binary)
        if record is not None and record["status"] == "ok":
            point["runs"][(mode, corner)] = record
            continue
        record = {"key": run_key(point, mode, binary), "status": "ok", "figures": {}}
        out = f"build/signoff/{mode}_{corner}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
        try:
            if mode == "extracted" and not drawn:
                draw_and_extract(folder)
                drawn = True
            # signoff sim exits 1 when a row is missed, which the sweep judges from the figures
            run_step(command + (["--schematic"] if mode == "schematic" else []), folder, f"{mode}_{corner}.log",
                     allowed=(0, 1))
            record["figures"] = collect(folder / out, bench, corner, loads)
        except SweepError as error:
            record["status"] = f"failed: {error}"
        (folder / f"{mode}_{corner}.json").write_text(json.dumps(record, indent=1))
        point["runs"][(mode, corner)] = record
    return point


def simulate_all(points, runs, bench, loads, jobs, binary):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda point: simulate(point, runs, bench, loads, binary), points))
    for point in points:
        states = [f"{mode} {corner} {point['runs'][(mode, corner)]['status']}" for mode, corner in runs]
        print(f"  {point['label']}: {'; '.join(states)}", flush=True)


def load_cached(points, grid, binary):
    """Every record that a folder already holds for the same inputs, so that the table stays whole."""
    corners = [grid["objective"]["corner"], *grid["bench"]["confirm"]]
    for point in points:
        for mode in MODES:
            for corner in corners:
                record = cached(point, mode, corner, binary) if point["folder"].exists() else None
                if record is not None:
                    point["runs"][(mode, corner)] = record


# CHOICE

def spec_rows(names):
    rows = []
    for name in SPEC_FILES:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    known = {row["name"]: row for row in rows}
    missing = [name for name in names if name not in known]
    if missing:
        raise SweepError(f"no specification row {', '.join(missing)}")
    return [known[name] for name in names]


def figure(figures, where, name):
    if where not in figures:
        raise SweepError(f"no run {where}")
    if name not in figures[where]:
        raise SweepError(f"{where} printed no {name}")
    value = figures[where][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{where}: {name} is {value!r}, not a number")
    return float(value)


def misses(figures, rows, bench, corner):
    """Each (row, run, value) of the constraint rows that is missed at the corner."""
    found = []
    for row in rows:
        row_bench, name = row["figure"].split(".", 1)
        if row_bench != bench:
            raise SweepError(f"row {row['name']} is not a figure of {bench}")
        for load in row.get("at", {}).get("cload", []):
            where = f"{bench}/{corner}_cload_{load}"
            value = figure(figures, where, name)
            if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
                found.append((row["name"], where, value))
    return found


def evaluate(point, grid, rows, mode="schematic"):
    """Sets the point's status, objective delay and missed constraints from its run at the objective corner."""
    objective = grid["objective"]
    bench = grid["bench"]["name"]
    record = point.get("runs", {}).get((mode, objective["corner"]))
    point.pop("delay", None)
    point["missed"] = []
    if record is None:
        point["status"] = "not run"
        return point
    point["status"] = record["status"]
    if record["status"] != "ok":
        return point
    try:
        where = f"{bench}/{objective['corner']}_cload_{objective['load']}"
        delay = figure(record["figures"], where, objective["figure"])
        if delay <= 0:
            raise SweepError(f"{where}: {objective['figure']} is {delay:g}")
        point["missed"] = misses(record["figures"], rows, bench, objective["corner"])
        point["delay"] = delay
    except SweepError as error:
        point["status"] = f"failed: {error}"
    return point


def pick(points, flat):
    """The point of least delay among those that ran and met every constraint, or within flat (a
    fraction) of it the one of least core width. Returns the pick and the points of the flat optimum."""
    ran = [point for point in points if point.get("status") == "ok" and not point.get("missed")]
    if not ran:
        raise SweepError("no point ran and met its constraints")
    for point in ran:
        delay = point.get("delay")
        if not isinstance(delay, float) or not math.isfinite(delay) or delay <= 0:
            raise SweepError(f"{point['label']} has no delay to compare")
    least = min(point["delay"] for point in ran)
    optimum = sorted((point for point in ran if point["delay"] <= least * (1 + flat)),
                     key=lambda point: (point["core_um"], point["delay"], point["label"]))
    return optimum[0], optimum


def neighbours(points, chosen, grid):
    """The nearest point either side of the pick on each dimension, among the points that differ
    from it on that dimension alone, as (dimension, step, point)."""
    names = [name for name, _ in dimensions(grid)]
    found = []
    for name in names:
        line = sorted((point for point in points
                       if all(point["sizes"][other] == chosen["sizes"][other] for other in names if other != name)),
                      key=lambda point: point["sizes"][name])
        index = line.index(chosen)
        if index > 0:
            found.append((name, -1, line[index - 1]))
        if index < len(line) - 1:
            found.append((name, 1, line[index + 1]))
    return found


def edges(near, grid):
    """The dimensions on which the pick has a neighbour on one side only, as (dimension, 'upper' or 'lower')."""
    found = []
    for name, values in dimensions(grid):
        steps = {step for dimension, step, _ in near if dimension == name}
        if len(values) > 1 and len(steps) == 1:
            found.append((name, "upper" if steps == {-1} else "lower"))
    return found


# TABLES

RUN_COLUMNS = [
    ("status", None, None),
    ("twin_td_0.3p_ps", "0.3p", f"{TWIN}_td_ps"), ("twin_td_0.5p_ps", "0.5p", f"{TWIN}_td_ps"),
    ("twin_td_1p_ps", "1p", f"{TWIN}_td_ps"),
    ("twin_rise_1p_ps", "1p", f"{TWIN}_trise_ps"), ("twin_fall_1p_ps", "1p", f"{TWIN}_tfall_ps"),
    ("ncmos_td_0.3p_ps", "0.3p", f"{NCMOS}_td_ps"), ("ncmos_td_0.5p_ps", "0.5p", f"{NCMOS}_td_ps"),
    ("ncmos_td_1p_ps", "1p", f"{NCMOS}_td_ps"),
    ("ncmos_rise_1p_ps", "1p", f"{NCMOS}_trise_ps"), ("ncmos_fall_1p_ps", "1p", f"{NCMOS}_tfall_ps"),
    ("twin_clk_ff", "1p", f"{TWIN}_clk_cin_ff"), ("ncmos_clk_ff", "1p", f"{NCMOS}_clk_cin_ff"),
    ("speedup_1p_pct", "1p", "speedup_pct"), ("t90_ratio_1p", "1p", "t90_ratio"),
    ("twin_reset_frac", "1p", "dfrbp_4_cmos_reset_frac"), ("ncmos_reset_frac", "1p", "dfrbp_4_reset_frac"),
]


def run_value(point, mode, corner, bench, load, name):
    record = point.get("runs", {}).get((mode, corner))
    if record is None:
        return ""
    if name is None:
        return record["status"]
    value = record["figures"].get(f"{bench}/{corner}_cload_{load}", {}).get(name)
    return "" if value is None else f"{value:.4g}"


def roles(chosen, near, optimum):
    found = {id(chosen): ["pick"]} if chosen else {}
    for point in optimum:
        if point is not chosen:
            found.setdefault(id(point), []).append("flat")
    for name, step, point in near:
        found.setdefault(id(point), []).append(f"{name}{'-' if step < 0 else '+'}")
    return found


def write_results(path, points, grid, chosen, near, optimum):
    corners = [grid["objective"]["corner"], *grid["bench"]["confirm"]]
    bench = grid["bench"]["name"]
    columns = ["label", "kind", "folder"]
    for name in grid["axis"]:
        columns += [f"{name}_nmos_um", f"{name}_pmos_um", f"{name}_ng"]
    columns += ["core_um", "role", "missed"]
    for mode in MODES:
        for corner in corners:
            columns += [f"{mode}_{corner}_{column}" for column, _, _ in RUN_COLUMNS]
    marks = roles(chosen, near, optimum)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by study/register_core/sweep.py from {Path(grid['_path']).name}, "
                     f"on the register schematics of {grid['_base']}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for point in points:
            row = [point["label"], point["kind"], point["folder"].name]
            for name in grid["axis"]:
                nmos, nmos_ng, pmos, pmos_ng = point["widths"][name]
                row += [f"{nmos:.2f}", f"{pmos:.2f}", f"{nmos_ng}/{pmos_ng}"]
            row += [f"{point['core_um']:.2f}", " ".join(marks.get(id(point), [])),
                    "; ".join(f"{row_name} {where} {value:.4g}" for row_name, where, value in point.get("missed", []))]
            for mode in MODES:
                for corner in corners:
                    row += [run_value(point, mode, corner, bench, load, name) for _, load, name in RUN_COLUMNS]
            writer.writerow(row)


def print_table(title, points, mode, corner, bench, marks):
    print(f"\n{title}")
    print(f"{'point':34} {'core':>6} | {'twin 0.3':>8} {'0.5':>6} {'1.0':>6} {'rise':>6} {'fall':>6} | "
          f"{'ncmos 0.3':>9} {'0.5':>6} {'1.0':>6} | {'CLK fF':>6} {'':>5} | role / status")
    for point in points:
        get = lambda load, name: run_value(point, mode, corner, bench, load, name)  # noqa: E731
        status = get(None, None)
        note = " ".join(marks.get(id(point), []))
        if status != "ok":
            note = f"{note} {status or 'not run'}".strip()
        print(f"{point['label']:34} {point['core_um']:6.2f} | {get('0.3p', f'{TWIN}_td_ps'):>8} "
              f"{get('0.5p', f'{TWIN}_td_ps'):>6} {get('1p', f'{TWIN}_td_ps'):>6} {get('1p', f'{TWIN}_trise_ps'):>6} "
              f"{get('1p', f'{TWIN}_tfall_ps'):>6} | {get('0.3p', f'{NCMOS}_td_ps'):>9} "
              f"{get('0.5p', f'{NCMOS}_td_ps'):>6} {get('1p', f'{NCMOS}_td_ps'):>6} | "
              f"{get('1p', f'{TWIN}_clk_cin_ff'):>6} {get('1p', f'{NCMOS}_clk_cin_ff'):>5} | {note}")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", default=str(HERE / "sweep.toml"))
    parser.add_argument("--out", default=str(HERE / "sweep_results.csv"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--base", default="HEAD", help="revision whose register schematics the points resize")
    parser.add_argument("--extracted", action="store_true",
                        help="also draw, extract and simulate the pick, its neighbours and the committed point")
    args = parser.parse_args()

    try:
        grid = load_grid(Path(args.grid).read_text())
    except OSError as error:
        sys.exit(f"cannot read the grid file: {error}")
    except SweepError as error:
        sys.exit(str(error))
    grid["_path"] = args.grid
    jobs = args.jobs or grid["run"]["jobs"]
    if not 1 <= jobs <= MAX_JOBS:
        sys.exit(f"--jobs {jobs}: at most {MAX_JOBS} points run at once")
    objective = grid["objective"]
    bench, loads = grid["bench"]["name"], grid["bench"]["loads"]
    corners = [objective["corner"], *grid["bench"]["confirm"]]
    binary = ""
    if args.extracted:
        if not SFCELLS.exists():
            sys.exit(f"{SFCELLS} is missing: run cargo build --release")
        binary = file_digest(SFCELLS)

    rows = spec_rows(objective["constraints"])
    try:
        committed = committed_schematics(args.base)
        grid["_base"] = revision_of(args.base)
    except SweepError as error:
        sys.exit(str(error))
    points = grid_points(grid, committed)
    reference = reference_point(grid, committed)
    tree = tree_digest(committed)
    for point in points + [reference]:
        place(point, tree)
    load_cached(points + [reference], grid, binary)

    # GRID AT THE OBJECTIVE CORNER
    print(f"grid: {len(points)} points and the committed schematics, {bench} at {objective['corner']}, "
          f"schematic, {jobs} at once", flush=True)
    simulate_all(points + [reference], [("schematic", objective["corner"])], bench, loads, jobs, binary)
    for point in points + [reference]:
        evaluate(point, grid, rows)
    chosen, optimum = pick(points, objective["flat"])
    near = neighbours(points, chosen, grid)
    confirm = [chosen] + [point for _, _, point in near] + [reference]

    # PICK AND NEIGHBOURS AT THE OTHER CORNERS
    print(f"pick {chosen['label']}: its neighbours and the committed schematics at {', '.join(corners)}", flush=True)
    simulate_all(confirm, [("schematic", corner) for corner in grid["bench"]["confirm"]], bench, loads, jobs, binary)
    if args.extracted:
        print("pick, neighbours and the committed schematics on extracted layouts", flush=True)
        simulate_all(confirm, [("extracted", corner) for corner in corners], bench, loads, jobs, binary)

    write_results(Path(args.out), points + [reference], grid, chosen, near, optimum)
    marks = roles(chosen, near, optimum)
    print_table(f"every point, schematic, {objective['corner']} (average CLK to Q in ps, CLK pin charge over "
                f"swing of twin and sf_dfrbp_4)", points + [reference], "schematic", objective["corner"], bench, marks)
    least = min(point["delay"] for point in optimum)
    print(f"\npick {chosen['label']}: {chosen['delay']:.1f} ps, core {chosen['core_um']:.2f} um; least delay "
          f"{least:.1f} ps, {len(optimum)} points within {100 * objective['flat']:g} percent of it")
    for name, side in edges(near, grid):
        print(f"the pick sits on the {side} edge of {name}")
    failed = [point["label"] for point in points if point["status"] != "ok"]
    missed = [point["label"] for point in points if point["status"] == "ok" and point["missed"]]
    if failed or missed:
        print(f"failed: {', '.join(failed) or 'none'}; missed a constraint: {', '.join(missed) or 'none'}")
    for mode in MODES if args.extracted else MODES[:1]:
        for corner in corners:
            print_table(f"pick and neighbours, {mode}, {corner}", confirm, mode, corner, bench, marks)

    # The pick must hold its constraints at every corner it ran.
    trouble = []
    for mode in MODES if args.extracted else MODES[:1]:
        for corner in corners:
            record = chosen["runs"].get((mode, corner))
            if record is None or record["status"] != "ok":
                trouble.append(f"{mode} {corner}: {record['status'] if record else 'not run'}")
                continue
            try:
                trouble += [f"{mode} {corner}: {name} {where} {value:.4g}"
                            for name, where, value in misses(record["figures"], rows, bench, corner)]
            except SweepError as error:
                trouble.append(f"{mode} {corner}: {error}")
    print(f"\nwrote {args.out}")
    if trouble:
        sys.exit("the pick fails: " + "; ".join(trouble))


if __name__ == "__main__":
    main()
