#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import hashlib
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import picker  # noqa: E402
from study.fingers import fingers  # noqa: E402
from benches import figures as bench_figures  # noqa: E402

BUILD = ROOT / "build" / "study" / "output_stage"
SFCELLS = ROOT / "target" / "release" / "sfcells"
LIMITS = ROOT / "signoff" / "sfcells.limits.toml"
OWN = ROOT / "signoff" / "sfcells.toml"
BENCHES = ["delay", "ring", "levels", "leakage"]
COPIED = ["benches/delay.sp", "benches/ring.sp", "benches/levels.sp", "benches/leakage.sp", "benches/figures.py"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


# DEVICES

def device(name, drain, gate, source, body, model, width, limits, target=None, count=None):
    """One device line. An output device may name its finger count, each finger holding two contacts."""
    max_finger = limits["nmos_max"] if model == NMOS else limits["pmos_max"]
    least = limits["two_contacts"] if count is not None else 0.0
    try:
        total, count = fingers(width, max_finger, limits["min"], limits["target"] if target is None else target,
                               count, least)
    except ValueError as error:
        raise picker.PointError(f"{name}: {error}") from error
    return f"{name} {drain} {gate} {source} {body} {model} w={total:.2f}u l=0.13u ng={count}"


def subckt(name, lines):
    return "\n".join([f".subckt {name} A Y VDD VSS", *lines, ".ends"]) + "\n"


def twin(pmos, nmos, limits, counts=(None, None)):
    return subckt("sf_inv_4_cmos", [
        device("XMPP", "Y", "A", "VDD", "VDD", PMOS, pmos, limits, limits["output"], counts[0]),
        device("XMPD", "Y", "A", "VSS", "VSS", NMOS, nmos, limits, limits["output"], counts[1]),
    ])


# INPUT CHARGE

def fit_charge(samples):
    """Least-squares fit of Cin = c0 + cn Wn + cp Wp over (wn, wp, cin) samples."""
    if len(samples) < 3:
        raise picker.PointError("fewer than three twin splits to fit the input charge")
    widths = numpy.array([[1.0, wn, wp] for wn, wp, _ in samples])
    charges = numpy.array([cin for _, _, cin in samples])
    (c0, cn, cp), _, rank, _ = numpy.linalg.lstsq(widths, charges, rcond=None)
    if rank < 3:
        raise picker.PointError("the twin splits cannot separate NMOS and PMOS charge")
    return {"c0": float(c0), "cn": float(cn), "cp": float(cp)}


def ncmos(topology, sizes, model, goal, extra, limits):
    """Schematic of an NCMOS point whose widths on A are solved for the input charge goal."""
    gate_charge = goal - model["c0"] - extra
    lines = []
    pmos_on_a = 0.0
    nmos_on_a = 0.0
    mpp = sizes["mpp"]
    if topology == "chain":
        mpd = mpp * sizes["mpd_to_mpp"]
        lines.append(device("XMPP", "Y", "H", "VDD", "VDD", PMOS, mpp, limits, limits["output"], sizes.get("mpp_ng")))
        lines.append(device("XMPD", "Y", "H", "VSS", "VSS", NMOS, mpd, limits, limits["output"], sizes.get("mpd_ng")))
    else:
        mpd = sizes["mpd_share"] * gate_charge / model["cn"]
        nmos_on_a += mpd
        gate = "A" if topology in ("first", "first_control") else "H"
        lines.append(device("XMPP", "Y", gate, "VDD", "VDD", PMOS, mpp, limits, limits["output"], sizes.get("mpp_ng")))
        lines.append(device("XMPD", "Y", "A", "VSS", "VSS", NMOS, mpd, limits, limits["output"], sizes.get("mpd_ng")))
        if gate == "A":
            pmos_on_a += mpp
    if "mpp_a" in sizes:
        lines.append(device("XMPPA", "Y", "A", "VDD", "VDD", PMOS, sizes["mpp_a"], limits, limits["output"]))
        pmos_on_a += sizes["mpp_a"]

    # pre-driver takes the rest: cn (mpd + r x) + cp (pmos + x) = gate charge
    ratio = sizes["pre_n_to_p"]
    left = gate_charge - model["cn"] * nmos_on_a - model["cp"] * pmos_on_a
    pre_p = left / (model["cn"] * ratio + model["cp"])
    pre_n = ratio * pre_p
    if pre_n < limits["min"] or pre_p < limits["min"]:
        raise picker.PointError(f"the pre-driver gets {pre_p:.2f} / {pre_n:.2f} um, under the least width")
    lines.append(device("XMPRE", "G", "A", "VDD", "VDD", PMOS, pre_p, limits))
    lines.append(device("XNPRE", "G", "A", "VSS", "VSS", NMOS, pre_n, limits))
    if topology != "first" and topology != "first_control":
        h_p = mpp * sizes["h_scale"]
        lines.append(device("XMPH", "H", "G", "VDD", "VDD", PMOS, h_p, limits))
        lines.append(device("XNH", "H", "G", "VSS", "VSS", NMOS, h_p / 2, limits))
    if "mpu" in sizes:
        lines.append(device("XMPU", "VDD", "G", "Y", "VSS", NMOS, sizes["mpu"], limits, limits["output"],
                            sizes.get("mpu_ng")))
    return subckt("sf_inv_4", lines)


def without_pull_up(schematic):
    lines = [line for line in schematic.splitlines() if not line.upper().startswith("XMPU ")]
    if len(lines) == len(schematic.splitlines()):
        raise picker.PointError("the point has no XMPU to take out")
    return "\n".join(lines) + "\n"


# POINT FOLDERS

# every cell that the benches instance, with its ports; a point replaces some of them
LOGIC_CELLS = {"sf_inv_4": "A Y VDD VSS", "sf_inv_4_cmos": "A Y VDD VSS",
               "sf_nand2_4": "A B Y VDD VSS", "sf_nand2_4_cmos": "A B Y VDD VSS"}


def point_toml(benches):
    lines = [
        'include = "signoff/sfcells.limits.toml"',
        'name = "point"',
        "",
        "[library]",
        f"cells = {json.dumps(list(LOGIC_CELLS))}",
        'layout = "build/gds/{cell}.gds"',
        'schematic = "cells/{cell}/{cell}.spice"',
        "row = false",
    ]
    for cell, ports in LOGIC_CELLS.items():
        lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{ports}"', 'parasitics = "rc"']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"',
                  f'post = "python3 benches/figures.py {bench}"']
    return "\n".join(lines) + "\n"


def cells_of(point):
    """Schematic of every logic cell: the point's own, and the committed one for the rest."""
    cells = {cell: (ROOT / "cells" / cell / f"{cell}.spice").read_text() for cell in LOGIC_CELLS}
    cells.update(point["cells"])
    return cells


def inputs_of(point):
    digest = hashlib.sha256()
    for cell, text in sorted(cells_of(point).items()):
        digest.update(cell.encode())
        digest.update(text.encode())
    digest.update(" ".join(point["benches"]).encode())
    for name in COPIED:
        digest.update((ROOT / name).read_bytes())
    digest.update(LIMITS.read_bytes())
    digest.update(SFCELLS.read_bytes())
    return digest.hexdigest()


def folder_of(point):
    return BUILD / "points" / f"{point['label']}-{point['inputs'][:10]}"


def run_step(command, folder, log, allowed=(0,)):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode not in allowed:
        tail = (folder / log).read_text(errors="replace").strip().splitlines()[-3:]
        raise picker.PointError(f"{' '.join(command[:2])} failed: {' | '.join(tail)}")


def collect(folder, benches, corners, loads):
    """Figures of every run that the point needs, from the post scripts' logs."""
    found = {}
    for bench in benches:
        for corner in corners:
            keys = [f"{corner}_{picker.cload_key(load)}" for load in loads] if bench == "delay" else [corner]
            for key in keys:
                log = folder / "build" / "signoff" / f"point.sim.{'+'.join(benches)}" / "spec" / bench / key / "post.log"
                try:
                    values = bench_figures.read_log(log)
                except bench_figures.FigureError as error:
                    raise picker.PointError(str(error)) from error
                if not values:
                    raise picker.PointError(f"{log} holds no figures")
                found[f"{bench}/{key}"] = values
    return found


def simulate(point, corners, loads):
    """Draws, extracts and simulates one point in its own folder, unless it ran with the same inputs."""
    folder = folder_of(point)
    done = folder / "figures.json"
    if done.exists():
        record = json.loads(done.read_text())
        # a failed point runs again, so that a mended step is not judged by an old failure
        if record.get("inputs") == point["inputs"] and record.get("status") == "ok":
            return record
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "signoff").mkdir(parents=True)
    (folder / "benches").mkdir()
    for name in COPIED:
        shutil.copy(ROOT / name, folder / name)
    shutil.copy(LIMITS, folder / "signoff" / LIMITS.name)
    cells = cells_of(point)
    for cell, text in cells.items():
        (folder / "cells" / cell).mkdir(parents=True)
        (folder / "cells" / cell / f"{cell}.spice").write_text(text)
    (folder / "point.toml").write_text(point_toml(point["benches"]))

    record = {"label": point["label"], "inputs": point["inputs"], "status": "ok", "figures": {}}
    try:
        run_step([str(SFCELLS), "draw", "--root", ".", "--out", "build", *cells], folder, "draw.log")
        run_step(["signoff", "extract", "point.toml", *cells], folder, "extract.log")
        for cell in cells:
            netlist = folder / "build" / "extracted" / f"{cell}.spice"
            if not netlist.exists() or netlist.stat().st_size == 0:
                raise picker.PointError(f"signoff extract wrote no {netlist.name}")
        # signoff sim exits 1 when a row is missed, which the picker judges from the figures
        run_step(["signoff", "sim", "point.toml", *point["benches"], "-j", "1"], folder, "sim.log", allowed=(0, 1))
        record["figures"] = collect(folder, point["benches"], corners, loads)
    except picker.PointError as error:
        record["status"] = f"failed: {error}"
    done.write_text(json.dumps(record, indent=1))
    return record


def simulate_all(points, corners, loads, jobs):
    """Runs each distinct set of inputs once, so that two points with the same schematics never share a
    folder at the same time (the controls of two finger options of XMPU are one schematic)."""
    unique = list({point["inputs"]: point for point in points}.values())
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip((point["inputs"] for point in unique),
                        pool.map(lambda point: simulate(point, corners, loads), unique)))
    records = [done[point["inputs"]] for point in points]
    for point, record in zip(points, records):
        point["status"] = record["status"]
        point["figures"] = record["figures"]
        print(f"  {point['label']}: {record['status']}", flush=True)
    return points


# GRID

def combinations(axes):
    names = [name for name in axes if isinstance(axes[name], list)]
    for values in itertools.product(*(axes[name] for name in names)):
        yield dict(zip(names, values))


def label_of(topology, sizes):
    return topology + "_" + "_".join(f"{key}{value:g}" for key, value in sorted(sizes.items()))


def make_point(label, topology, ncmos_text, twin_text, benches, sizes=None, cells=("sf_inv_4", "sf_inv_4_cmos")):
    point = {"label": label, "topology": topology, "ncmos": ncmos_text, "twin": twin_text,
             "cells": dict(zip(cells, (ncmos_text, twin_text))), "benches": benches, "sizes": sizes or {}}
    point["inputs"] = inputs_of(point)
    return point


def spec_rows():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    rows += tomllib.loads(OWN.read_text()).get("spec", [])
    return rows


def corners_of():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--grid", default=str(HERE / "grid.toml"))
    parser.add_argument("--out", default=str(HERE / "results.csv"))
    args = parser.parse_args()

    grid = tomllib.loads(Path(args.grid).read_text())
    limits = grid["finger"]
    loads = grid["bench"]["loads"]
    corners = corners_of()
    if not SFCELLS.exists():
        sys.exit(f"{SFCELLS} is missing: run cargo build --release")
    rows = spec_rows()
    objective_rows = picker.rows_by_name(rows, grid["objective"]["rows"])
    constraint_rows = picker.rows_by_name(rows, grid["objective"]["constraints"])
    committed_ncmos = (ROOT / "cells/sf_inv_4/sf_inv_4.spice").read_text()

    # TWIN SWEEP
    print("twin splits", flush=True)
    twins = []
    refused = []
    for counts in grid["twin"]["fingers"]:
        tag = "".join(str(count) for count in counts)
        splits = [(pmos, round(grid["twin"]["total"] - pmos, 2), False) for pmos in grid["twin"]["pmos"]]
        splits += [(pmos, nmos, True) for pmos, nmos in grid["twin"]["calibration"]]
        for pmos, nmos, calibration in splits:
            label = (f"calibration_p{pmos:g}_n{nmos:g}" if calibration else f"twin_p{pmos:g}") + f"_f{tag}"
            try:
                text = twin(pmos, nmos, limits, counts)
            except picker.PointError as error:
                refused.append((label, str(error)))
                continue
            point = make_point(label, "cmos", committed_ncmos, text, ["delay"],
                               {"pmos": pmos, "nmos": nmos, "pmos_ng": counts[0], "nmos_ng": counts[1]})
            point["calibration"] = calibration
            twins.append(point)
    simulate_all(twins, corners, loads, args.jobs)
    key = f"delay/tt_{picker.cload_key(grid['bench']['twin_load'])}"
    ran = [point for point in twins if point["status"] == "ok" and not point.get("calibration")]
    if not ran:
        sys.exit("no twin split ran")
    best_twin = min(ran, key=lambda point: point["figures"][key]["sf_inv_4_cmos_td_ps"])
    balanced = min(ran, key=lambda point: abs(point["figures"][key]["sf_inv_4_cmos_trise_ps"]
                                              - point["figures"][key]["sf_inv_4_cmos_tfall_ps"]))
    same_rule = [point for point in twins if point["status"] == "ok"
                 and all(point["sizes"][name] == best_twin["sizes"][name] for name in ("pmos_ng", "nmos_ng"))]
    samples = []
    for point in same_rule:
        widths = {}
        for line in point["twin"].splitlines():
            if line.startswith(("XMPP", "XMPD")):
                widths[line.split()[0]] = float(line.split()[6][2:-1])
        samples.append((widths["XMPD"], widths["XMPP"], point["figures"][key]["sf_inv_4_cmos_cin_ff"]))
    model = fit_charge(samples)
    goal = best_twin["figures"][key]["sf_inv_4_cmos_cin_ff"]
    print(f"twin {best_twin['label']}, Cin {goal:.2f} fF; balanced {balanced['label']}; "
          f"c0 {model['c0']:.2f} fF, cn {model['cn']:.3f}, cp {model['cp']:.3f} fF/um", flush=True)

    # PROBES
    print("probes", flush=True)
    probes = []
    for topology, sizes in grid["probe"].items():
        text = ncmos(topology, sizes, model, goal, 0.0, limits)
        probes.append(make_point(f"probe_{topology}", topology, text, best_twin["twin"], ["delay"], sizes))
    simulate_all(probes, corners, loads, args.jobs)
    extra = {}
    for point in probes:
        if point["status"] != "ok":
            sys.exit(f"probe {point['label']} {point['status']}")
        extra[point["topology"]] = point["figures"][key]["sf_inv_4_cin_ff"] - goal
        print(f"  {point['topology']}: {extra[point['topology']]:+.2f} fF over the fitted charge", flush=True)

    # GRID
    print("grid", flush=True)
    points = []
    for block, axes in grid["topology"].items():
        topology = axes.get("kind", block)
        for sizes in combinations(axes):
            label = label_of(block, sizes)
            try:
                text = ncmos(topology, sizes, model, goal, extra[topology], limits)
            except picker.PointError as error:
                refused.append((label, str(error)))
                continue
            point = make_point(label, topology, text, best_twin["twin"], BENCHES, sizes)
            point["candidate"] = axes.get("candidate", False)
            point["control"] = axes.get("control", False)
            points.append(point)
    simulate_all(points, corners, loads, args.jobs)
    for point in points:
        if point["status"] != "ok":
            continue
        try:
            point.update(picker.evaluate(point["figures"], objective_rows, constraint_rows, corners))
        except picker.PointError as error:
            point["status"] = f"failed: {error}"

    chosen, controls = controls_and_pick(points, best_twin["twin"], corners, loads, args.jobs,
                                         grid["objective"].get("controls", 6), make_point)
    control_points = list(controls.values())

    write_results(Path(args.out), twins, probes, points, control_points, chosen, best_twin, balanced, corners, loads,
                  constraint_rows, refused)
    out_dir = Path(args.out).parent
    (out_dir / "chosen_sf_inv_4.spice").write_text(chosen["ncmos"])
    (out_dir / "chosen_sf_inv_4_cmos.spice").write_text(best_twin["twin"])
    (out_dir / "chosen_control.spice").write_text(controls[chosen["label"]]["ncmos"])
    for cell, text in (("sf_inv_4", chosen["ncmos"]), ("sf_inv_4_cmos", best_twin["twin"])):
        if (ROOT / "cells" / cell / f"{cell}.spice").read_text() != text:
            print(f"warning: cells/{cell}/{cell}.spice differs from the chosen point")


# CONTROLS AND CHOICE

def controls_and_pick(points, twin_text, corners, loads, jobs, count, make, names=("sf_inv_4_td_ps",)):
    """Runs the control without XMPU of the best candidates, and of every point whose block asks for
    controls, and picks the point, which must beat its own control on every delay figure named.
    Returns the chosen point and the controls by label."""
    ranked = [point for point in picker.rank(points) if point["candidate"]]
    candidates = ranked[:count] + [point for point in ranked[count:] if point.get("control")]
    controls = {}
    for point in candidates:
        text = without_pull_up(point["ncmos"])
        controls[point["label"]] = make("control_of_" + point["label"], "control", text, twin_text, ["delay"],
                                        point["sizes"])
    print("controls", flush=True)
    simulate_all(list(controls.values()), corners, loads, jobs)

    def control_gain(point):
        control = controls.get(point["label"])
        if control is None:
            raise picker.PointError("its control was not run")
        if control["status"] != "ok":
            raise picker.PointError(f"its control {control['status']}")
        return picker.gain_over_control(point["figures"], control["figures"], corners, loads, names)

    for point in candidates:
        try:
            point["control_gain"] = control_gain(point)
        except picker.PointError as error:
            point["control_gain"] = (str(error), math.nan)
    chosen, passed_over = picker.pick([point for point in points if point["candidate"]], control_gain)
    print(f"chosen {chosen['label']}: worst speed-up {chosen['objective'][1]:.2f} % at {chosen['objective'][0]}, "
          f"misses {len(chosen['missed'])}", flush=True)
    for label, why in passed_over:
        print(f"  passed over {label}: {why}")
    return chosen, controls


# TABLES

def write_results(path, twins, probes, points, controls, chosen, best_twin, balanced, corners, loads, constraint_rows,
                  refused):
    columns = ["label", "kind", "topology", "sizes", "status", "chosen", "objective_pct", "objective_at", "misses",
               "control_gain_pct"]
    figures = []
    for corner in corners:
        for load in loads:
            tag = f"{corner}_{load}"
            figures += [f"speedup_{tag}", f"t90_ratio_{tag}", f"edp_{tag}", f"td_ps_{tag}", f"twin_td_ps_{tag}"]
        figures += [f"cin_ratio_{corner}", f"cin_ff_{corner}", f"ring_{corner}", f"long_net_{corner}",
                    f"leak_ratio_{corner}", f"high_{corner}"]
    columns += figures + ["missed"]
    groups = [("twin", twins), ("probe", probes), ("grid", points), ("control", controls)]
    write_table(path, columns, groups, refused, lambda label: label.split("_")[0],
                lambda kind, point: result_row(kind, point, chosen, best_twin, balanced, corners, loads, figures))


def write_table(path, columns, groups, refused, topology_of, row_of):
    """One row a point of each (kind, points) group, then the points that were not drawn."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for kind, group in groups:
            for point in group:
                writer.writerow(row_of("calibration" if point.get("calibration") else kind, point))
        for label, why in refused:
            kind = label.split("_")[0] if label.startswith(("twin_", "calibration_")) else "grid"
            writer.writerow([label, kind, topology_of(label), "", f"not drawn: {why}"] + [""] * (len(columns) - 5))


def row_head(kind, point, marks):
    """The columns before the figures: label, kind, topology, sizes, status, marks, objective, misses, gain."""
    objective = point.get("objective")
    gain = point.get("control_gain")
    sizes = " ".join(f"{key}={value:g}" for key, value in sorted(point.get("sizes", {}).items()))
    return [point["label"], kind, point.get("topology", ""), sizes, point.get("status", ""), " ".join(marks),
            f"{objective[1]:.3f}" if objective else "", objective[0] if objective else "",
            len(point["missed"]) if "missed" in point else "",
            f"{gain[1]:.3f}" if gain and isinstance(gain[1], float) else ""]


def printed_value(point):
    """Reads a figure of the point by run and name, as the table prints it, blank where it is missing."""
    found = point.get("figures", {})

    def get(where, name):
        value = found.get(where, {}).get(name)
        return "" if value is None else f"{value:.4g}"
    return get


def missed_text(point):
    return "; ".join(f"{name} {where} {value:.4g}" for name, where, value in point.get("missed", []))


def result_row(kind, point, chosen, best_twin, balanced, corners, loads, figures):
    values = {}
    get = printed_value(point)
    cell = "sf_inv_4_cmos" if kind in ("twin", "calibration") else "sf_inv_4"

    for corner in corners:
        for load in loads:
            where = f"delay/{corner}_{picker.cload_key(load)}"
            tag = f"{corner}_{load}"
            values[f"speedup_{tag}"] = get(where, "inv_speedup_pct")
            values[f"t90_ratio_{tag}"] = get(where, "inv_t90_ratio")
            values[f"edp_{tag}"] = get(where, "inv_edp_ratio")
            values[f"td_ps_{tag}"] = get(where, "sf_inv_4_td_ps")
            values[f"twin_td_ps_{tag}"] = get(where, "sf_inv_4_cmos_td_ps")
        values[f"cin_ratio_{corner}"] = get(f"delay/{corner}_cload_1p", "inv_cin_ratio")
        values[f"cin_ff_{corner}"] = get(f"delay/{corner}_cload_1p", f"{cell}_cin_ff")
        values[f"ring_{corner}"] = get(f"ring/{corner}", "speedup_pct")
        values[f"long_net_{corner}"] = get(f"delay/{corner}_cload_1p", "inv_long_speedup_pct")
        values[f"leak_ratio_{corner}"] = get(f"leakage/{corner}", "inv_4_ratio")
        values[f"high_{corner}"] = get(f"levels/{corner}", "inv_4_high_frac")
    marks = [mark for mark, same in (("chosen", point is chosen), ("twin", point is best_twin),
                                      ("balanced", point is balanced)) if same]
    return row_head(kind, point, marks) + [values[name] for name in figures] + [missed_text(point)]


if __name__ == "__main__":
    main()
