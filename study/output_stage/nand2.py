#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import picker  # noqa: E402
import run  # noqa: E402
from run import NMOS, PMOS, ROOT  # noqa: E402

NCMOS, TWIN = "sf_nand2_4", "sf_nand2_4_cmos"
INPUTS = ("a", "b")
CELLS = (NCMOS, TWIN)


# SCHEMATICS

def subckt(name, lines):
    return "\n".join([f".subckt {name} A B Y VDD VSS", *lines, ".ends"]) + "\n"


def twin(pmos, nmos, limits, pair=None, stack=None):
    """The twin NAND2, its PMOS pair in `pair` fingers each and its series pull-down in `stack`
    fingers each (the fewest when None)."""
    output = limits["output"]
    if stack == 2 and pair is not None and pair > 1:
        raise picker.PointError("a PMOS pair in two fingers over a stack in two fingers puts a B finger in line "
                                "with an A finger")
    return subckt(TWIN, [
        run.device("XMPPA", "Y", "A", "VDD", "VDD", PMOS, pmos, limits, output, pair),
        run.device("XMPPB", "Y", "B", "VDD", "VDD", PMOS, pmos, limits, output, pair),
        run.device("XMPDA", "Y", "A", "YN", "VSS", NMOS, nmos, limits, output, stack),
        run.device("XMPDB", "YN", "B", "VSS", "VSS", NMOS, nmos, limits, output, stack),
    ])


def ncmos(sizes, model, goal, extra, limits):
    """Tail-stage NAND2 whose widths on each input are solved for the input charge goal."""
    output = limits["output"]
    gate_charge = goal - model["c0"] - extra
    mpd = sizes["mpd_share"] * gate_charge / model["cn"]
    stack = sizes.get("mpd_ng")
    if mpd > limits["nmos_max"] * (stack or 1):
        raise picker.PointError(f"the series MPD gets {mpd:.2f} um, over {stack or 1} finger(s) of the NMOS row")

    # the pre-driver NAND2 takes the rest of each input's charge
    ratio = sizes["pre_n_to_p"]
    left = gate_charge - model["cn"] * mpd
    pre_p = left / (model["cn"] * ratio + model["cp"])
    pre_n = ratio * pre_p
    if pre_n < limits["min"] or pre_p < limits["min"]:
        raise picker.PointError(f"the pre-driver gets {pre_p:.2f} / {pre_n:.2f} um, under the least width")
    if pre_n > limits["nmos_max"]:
        raise picker.PointError(f"the pre-driver's series NMOS gets {pre_n:.2f} um, over one finger")
    mpp = sizes["mpp"]
    h_p = mpp * sizes["h_scale"]
    lines = [
        run.device("XMPP", "Y", "H", "VDD", "VDD", PMOS, mpp, limits, output, sizes.get("mpp_ng")),
        run.device("XMPDA", "Y", "A", "YN", "VSS", NMOS, mpd, limits, output, stack),
        run.device("XMPDB", "YN", "B", "VSS", "VSS", NMOS, mpd, limits, output, stack),
        run.device("XMPREA", "G", "A", "VDD", "VDD", PMOS, pre_p, limits),
        run.device("XMPREB", "G", "B", "VDD", "VDD", PMOS, pre_p, limits),
        run.device("XNPREA", "G", "A", "GN", "VSS", NMOS, pre_n, limits, output),
        run.device("XNPREB", "GN", "B", "VSS", "VSS", NMOS, pre_n, limits, output),
        run.device("XMPH", "H", "G", "VDD", "VDD", PMOS, h_p, limits),
        run.device("XNH", "H", "G", "VSS", "VSS", NMOS, h_p / 2, limits),
    ]
    if "mpu" in sizes:
        lines.append(run.device("XMPU", "VDD", "G", "Y", "VSS", NMOS, sizes["mpu"], limits, output, sizes.get("mpu_ng")))
    return subckt(NCMOS, lines)


def widths(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = float(words[6][2:-1])
    return found


# FIGURES

def average_td(figures, cell):
    return sum(figures[f"{cell}_{pin}_td_ps"] for pin in INPUTS) / len(INPUTS)


def twin_cin(figures):
    return figures[f"{TWIN}_a_cin_ff"]


def point_of(label, topology, ncmos_text, twin_text, benches, sizes):
    return run.make_point(label, topology, ncmos_text, twin_text, benches, sizes, cells=CELLS)


# STUDY

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--grid", default=str(HERE / "nand2.toml"))
    parser.add_argument("--out", default=str(HERE / "nand2_results.csv"))
    args = parser.parse_args()

    grid = tomllib.loads(Path(args.grid).read_text())
    limits = grid["finger"]
    loads = grid["bench"]["loads"]
    benches = grid["bench"]["benches"]
    corners = run.corners_of()
    if not run.SFCELLS.exists():
        sys.exit(f"{run.SFCELLS} is missing: run cargo build --release")
    rows = run.spec_rows()
    objective_rows = picker.rows_by_name(rows, grid["objective"]["rows"])
    constraint_rows = picker.rows_by_name(rows, grid["objective"]["constraints"])
    committed = (ROOT / "cells" / NCMOS / f"{NCMOS}.spice").read_text()
    key = f"delay/tt_{picker.cload_key(grid['bench']['twin_load'])}"

    # TWIN SWEEP
    print("twin splits", flush=True)
    twins = []
    refused = []
    total = grid["twin"]["total"]
    for pair, stack in grid["twin"]["fingers"]:
        splits = [(pmos, round(total - pmos, 2), False) for pmos in grid["twin"]["pmos"]]
        splits += [(pmos, nmos, True) for pmos, nmos in grid["twin"]["calibration"]]
        for pmos, nmos, calibration in splits:
            label = (f"calibration_p{pmos:g}_n{nmos:g}" if calibration else f"twin_p{pmos:g}") + f"_f{pair}{stack}"
            try:
                text = twin(pmos, nmos, limits, pair, stack)
            except picker.PointError as error:
                refused.append((label, str(error)))
                continue
            point = point_of(label, "cmos", committed, text, ["delay"],
                             {"pmos": pmos, "nmos": nmos, "pair_ng": pair, "stack_ng": stack})
            point["calibration"] = calibration
            twins.append(point)
    run.simulate_all(twins, corners, loads, args.jobs)
    ran = [point for point in twins if point["status"] == "ok" and not point.get("calibration")]
    if not ran:
        sys.exit("no twin split ran")
    best_twin = min(ran, key=lambda point: average_td(point["figures"][key], TWIN))
    samples = []
    for point in twins:
        if point["status"] != "ok" or any(point["sizes"][name] != best_twin["sizes"][name]
                                          for name in ("pair_ng", "stack_ng")):
            continue
        drawn = widths(point["twin"], ("XMPPA", "XMPDA"))
        samples.append((drawn["XMPDA"], drawn["XMPPA"], twin_cin(point["figures"][key])))
    model = run.fit_charge(samples)
    goal = twin_cin(best_twin["figures"][key])
    print(f"twin {best_twin['label']}, Cin {goal:.2f} fF on A; c0 {model['c0']:.2f} fF, cn {model['cn']:.3f}, "
          f"cp {model['cp']:.3f} fF/um", flush=True)

    # PROBE
    print("probe", flush=True)
    probe = point_of("probe_tail", "tail", ncmos(grid["probe"]["tail"], model, goal, 0.0, limits), best_twin["twin"],
                     ["delay"], grid["probe"]["tail"])
    run.simulate_all([probe], corners, loads, args.jobs)
    if probe["status"] != "ok":
        sys.exit(f"probe {probe['status']}")
    extra = probe["figures"][key][f"{NCMOS}_a_cin_ff"] - goal
    print(f"  tail: {extra:+.2f} fF over the fitted charge", flush=True)

    # GRID
    print("grid", flush=True)
    points = []
    for block, axes in grid["topology"].items():
        for sizes in run.combinations(axes):
            label = run.label_of(block, sizes)
            try:
                text = ncmos(sizes, model, goal, extra, limits)
            except picker.PointError as error:
                refused.append((label, str(error)))
                continue
            point = point_of(label, axes.get("kind", block), text, best_twin["twin"], benches, sizes)
            point["candidate"] = axes.get("candidate", False)
            point["control"] = axes.get("control", False)
            points.append(point)
    run.simulate_all(points, corners, loads, args.jobs)
    for point in points:
        if point["status"] != "ok":
            continue
        try:
            point.update(picker.evaluate(point["figures"], objective_rows, constraint_rows, corners))
        except picker.PointError as error:
            point["status"] = f"failed: {error}"

    names = tuple(f"{NCMOS}_{pin}_td_ps" for pin in INPUTS)
    chosen, controls = run.controls_and_pick(points, best_twin["twin"], corners, loads, args.jobs,
                                             grid["objective"].get("controls", 6), point_of, names)

    write_results(Path(args.out), twins, [probe], points, list(controls.values()), chosen, best_twin, corners, loads,
                  refused)
    out_dir = Path(args.out).parent
    (out_dir / f"chosen_{NCMOS}.spice").write_text(chosen["ncmos"])
    (out_dir / f"chosen_{TWIN}.spice").write_text(best_twin["twin"])
    (out_dir / "chosen_nand2_control.spice").write_text(controls[chosen["label"]]["ncmos"])
    for cell, text in ((NCMOS, chosen["ncmos"]), (TWIN, best_twin["twin"])):
        if (ROOT / "cells" / cell / f"{cell}.spice").read_text() != text:
            print(f"warning: cells/{cell}/{cell}.spice differs from the chosen point")


# TABLE

def write_results(path, twins, probes, points, controls, chosen, best_twin, corners, loads, refused):
    columns = ["label", "kind", "topology", "sizes", "status", "chosen", "objective_pct", "objective_at", "misses",
               "control_gain_pct"]
    figures = []
    for corner in corners:
        for load in loads:
            tag = f"{corner}_{load}"
            figures += [f"speedup_{tag}", f"t90_ratio_{tag}", f"edp_{tag}", f"td_a_ps_{tag}", f"td_b_ps_{tag}",
                        f"twin_td_a_ps_{tag}", f"twin_td_b_ps_{tag}"]
        figures += [f"cin_ratio_{corner}", f"cin_a_ff_{corner}", f"cin_b_ff_{corner}", f"leak_ratio_{corner}",
                    f"high_{corner}"]
    columns += figures + ["missed"]
    groups = [("twin", twins), ("probe", probes), ("grid", points), ("control", controls)]
    run.write_table(path, columns, groups, refused,
                    lambda label: "cmos" if label.startswith(("twin_", "calibration_")) else "tail",
                    lambda kind, point: result_row(kind, point, chosen, best_twin, corners, loads, figures))


def result_row(kind, point, chosen, best_twin, corners, loads, figures):
    values = {}
    get = run.printed_value(point)
    ncmos_cell = NCMOS if kind != "twin" and kind != "calibration" else TWIN

    for corner in corners:
        for load in loads:
            where = f"delay/{corner}_{picker.cload_key(load)}"
            tag = f"{corner}_{load}"
            values[f"speedup_{tag}"] = get(where, "nand2_speedup_pct")
            values[f"t90_ratio_{tag}"] = get(where, "nand2_t90_ratio")
            values[f"edp_{tag}"] = get(where, "nand2_edp_ratio")
            for pin in INPUTS:
                values[f"td_{pin}_ps_{tag}"] = get(where, f"{NCMOS}_{pin}_td_ps")
                values[f"twin_td_{pin}_ps_{tag}"] = get(where, f"{TWIN}_{pin}_td_ps")
        one = f"delay/{corner}_cload_1p"
        values[f"cin_ratio_{corner}"] = get(one, "nand2_cin_ratio")
        values[f"cin_a_ff_{corner}"] = get(one, f"{ncmos_cell}_a_cin_ff")
        values[f"cin_b_ff_{corner}"] = get(one, f"{ncmos_cell}_b_cin_ff")
        values[f"leak_ratio_{corner}"] = get(f"leakage/{corner}", "nand2_4_ratio")
        values[f"high_{corner}"] = get(f"levels/{corner}", "nand2_4_high_frac")
    marks = [mark for mark, same in (("chosen", point is chosen), ("twin", point is best_twin)) if same]
    return run.row_head(kind, point, marks) + [values[name] for name in figures] + [run.missed_text(point)]


if __name__ == "__main__":
    main()
