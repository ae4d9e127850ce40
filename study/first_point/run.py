#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
import sfkit
from study.fingers import fingers  # noqa: E402

BUILD = ROOT / "build" / "study" / "first_point"
JOBS = 3
COMMITTED = ["sf_inv_4", "sf_inv_4_cmos"]

PERIOD_NS = 40.0
EDGE_NS = 1.0


# DEVICES AND CELLS

def mos(name, d, g, s, b, model, width, limits):
    max_finger = limits["nmos_max"] if model == "sg13_lv_nmos" else limits["pmos_max"]
    total, count = fingers(width, max_finger, limits["min"], limits["target"])
    return f"{name} {d} {g} {s} {b} {model} w={total:.2f}u l=0.13u ng={count}", total, count


def twin_subckt(name, pmos, nmos, limits):
    lines = [
        mos("XMPP", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", pmos, limits),
        mos("XMPD", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", nmos, limits),
    ]
    return [f".subckt {name} A Y VDD VSS"] + [line for line, _, _ in lines] + [".ends"], lines


def ncmos_subckt(name, sizes, limits):
    lines = [
        mos("XMPRE", "G", "A", "VDD", "VDD", "sg13_lv_pmos", sizes["xmpre"], limits),
        mos("XNPRE", "G", "A", "VSS", "VSS", "sg13_lv_nmos", sizes["xnpre"], limits),
        mos("XMPU", "VDD", "G", "Y", "VSS", "sg13_lv_nmos", sizes["mpu"], limits),
        mos("XMPP", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", sizes["mpp"], limits),
        mos("XMPD", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", sizes["mpd"], limits),
    ]
    return [f".subckt {name} A Y VDD VSS"] + [line for line, _, _ in lines] + [".ends"], lines


def kit_wrapper(kit_cell):
    return [".subckt dut A Y VDD VSS", f"X0 Y A VDD VSS {kit_cell}", ".ends"]


def file_wrapper(path, cell):
    return [f".include {path}", ".subckt dut A Y VDD VSS", f"X0 A Y VDD VSS {cell}", ".ends"]


def netlist_wrapper(path, cell):
    # Copy the netlist into the deck, because a run is reused while its deck is unchanged and a
    # new extraction must not be taken from an old run.
    return path.read_text().splitlines() + [".subckt dut A Y VDD VSS", f"X0 A Y VDD VSS {cell}", ".ends"]


# BENCH DECK

def tag(load):
    return f"{load:.1f}".replace(".", "p")


def deck(title, dut_lines, corner, setup, kit_files):
    vdd = corner["vdd"]
    half = 0.5 * vdd
    ninety = 0.9 * vdd
    ten = 0.1 * vdd
    rise_end = EDGE_NS + PERIOD_NS / 2 - 0.5
    stop = EDGE_NS + PERIOD_NS
    out = [
        f"* {title}",
        f".lib {kit_files['models']} {corner['models']}",
        f".include {kit_files['stdcell']}",
        *dut_lines,
        f".temp {corner['temp']}",
        "",
        f"VDD vdd 0 {vdd}",
        f"VIN in 0 PULSE(0 {vdd} {EDGE_NS}n 30p 30p {PERIOD_NS / 2 - 0.03:.2f}n {PERIOD_NS}n)",
    ]

    for load in setup["bench"]["loads_pf"]:
        s = tag(load)
        out += [
            "",
            f"XD1_{s} n1_{s} in vdd 0 sg13g2_inv_1",
            f"XD2_{s} n2_{s} n1_{s} vdd 0 sg13g2_inv_1",
            f"VS_{s} n2_{s} a_{s} 0",
            f"VD_{s} vd_{s} 0 {vdd}",
            f"XDUT_{s} a_{s} y_{s} vd_{s} 0 dut",
            f"CL_{s} y_{s} 0 {load}p",
            f"XR_{s} r_{s} y_{s} vdd 0 sg13g2_inv_1",
            f"XRL_{s} rl_{s} r_{s} vdd 0 sg13g2_inv_1",
        ]

    # Static copies are driven by DC, so their state at any time of the transient is the DC point.
    out += [
        "",
        f"VH vh 0 {vdd}",
        "XH 0 yh vh 0 dut",
        "IH yh 0 10u",
        f"VL vl 0 {vdd}",
        "XL vdd yl vl 0 dut",
        "IL 0 yl 10u",
        f"VK0 vk0 0 {vdd}",
        "XK0 0 yk0 vk0 0 dut",
        f"VK1 vk1 0 {vdd}",
        "XK1 vdd yk1 vk1 0 dut",
        "",
        f".tran 5p {stop}n 0 10p",
    ]

    meas = []
    for load in setup["bench"]["loads_pf"]:
        s = tag(load)
        a, y, r = f"v(a_{s})", f"v(y_{s})", f"v(r_{s})"
        meas += [
            f"tfall_{s} TRIG {a} VAL={half} RISE=1 TARG {y} VAL={half} FALL=1",
            f"trise_{s} TRIG {a} VAL={half} FALL=1 TARG {y} VAL={half} RISE=1",
            f"t90_{s} TRIG {a} VAL={half} FALL=1 TARG {y} VAL={ninety} RISE=1",
            f"slewr_{s} TRIG {y} VAL={ten} RISE=1 TARG {y} VAL={ninety} RISE=1",
            f"slewf_{s} TRIG {y} VAL={ninety} FALL=1 TARG {y} VAL={ten} FALL=1",
            f"rcvr_{s} TRIG {a} VAL={half} RISE=1 TARG {r} VAL={half} RISE=1",
            f"rcvf_{s} TRIG {a} VAL={half} FALL=1 TARG {r} VAL={half} FALL=1",
            f"qin_r_{s} INTEG i(VS_{s}) FROM=0.5n TO={rise_end}n",
            f"qin_f_{s} INTEG i(VS_{s}) FROM={rise_end}n TO={stop - 0.5}n",
            f"qvdd_{s} INTEG i(VD_{s}) FROM=0.5n TO={stop - 0.5}n",
        ]
    meas += [
        "vhigh FIND v(yh) AT=0.5n",
        "vlow FIND v(yl) AT=0.5n",
        "ileak_a0 FIND i(VK0) AT=0.5n",
        "ileak_a1 FIND i(VK1) AT=0.5n",
    ]
    out += [f".meas tran {line}" for line in meas]

    # Set one thread inside the deck, because an OpenMP build of ngspice may otherwise start several.
    out += ["", ".control", "set num_threads=1", "run", ".endc", ".end", ""]
    return "\n".join(out)


# RUNS

MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def run(job):
    folder, text, env = job
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "ngspice.log"
    deck_file = folder / "bench.sp"
    if deck_file.exists() and deck_file.read_text() == text and log.exists():
        if "Total analysis time" in log.read_text():
            return parse(log)
    deck_file.write_text(text)
    sfkit.copy_spiceinit(folder)
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                       stdout=stream, stderr=subprocess.STDOUT, check=False)
    return parse(log)


def parse(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = MEAS.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(run, jobs))


# FIGURES

def figures(raw, corner, setup):
    vdd = corner["vdd"]
    out = {}
    for load in setup["bench"]["loads_pf"]:
        s = tag(load)
        get = lambda key: raw.get(f"{key}_{s}")
        tr, tf = get("trise"), get("tfall")
        out[f"trise_{s}"] = tr
        out[f"tfall_{s}"] = tf
        out[f"td_{s}"] = (tr + tf) / 2 if tr and tf else None
        out[f"t90_{s}"] = get("t90")
        out[f"slewr_{s}"] = get("slewr")
        out[f"slewf_{s}"] = get("slewf")
        rr, rf = get("rcvr"), get("rcvf")
        out[f"rcv_{s}"] = (rr + rf) / 2 if rr and rf else None
        qr, qf = get("qin_r"), get("qin_f")
        out[f"cin_{s}"] = (qr - qf) / 2 / vdd if qr is not None and qf is not None else None
        qv = get("qvdd")
        out[f"energy_{s}"] = -qv * vdd if qv is not None else None
    out["cin"] = out[f"cin_{tag(setup['bench']['cin_load_pf'])}"]
    out["vhigh_frac"] = raw["vhigh"] / vdd if "vhigh" in raw else None
    out["vlow_frac"] = raw["vlow"] / vdd if "vlow" in raw else None
    out["ileak_a0"] = -raw["ileak_a0"] if "ileak_a0" in raw else None
    out["ileak_a1"] = -raw["ileak_a1"] if "ileak_a1" in raw else None
    return out


def compare(fig, ref, setup):
    out = {}
    for load in setup["bench"]["loads_pf"]:
        s = tag(load)
        try:
            out[f"speedup_{s}"] = (ref[f"td_{s}"] - fig[f"td_{s}"]) / ref[f"td_{s}"]
            out[f"t90_ratio_{s}"] = fig[f"t90_{s}"] / ref[f"t90_{s}"]
        except TypeError:
            out[f"speedup_{s}"] = None
            out[f"t90_ratio_{s}"] = None
    out["cin_ratio"] = fig["cin"] / ref["cin"] if fig["cin"] and ref["cin"] else None
    return out


# STUDY

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", default=HERE / "grid.toml", type=Path)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--netlists", type=Path,
                        help="simulate only the committed cells, from NAME.spice in this folder")
    args = parser.parse_args()
    out = args.out or HERE / ("extracted.csv" if args.netlists else "results.csv")

    try:
        kit_files = {"models": sfkit.path("models_lv"), "stdcell": sfkit.path("stdcell_spice")}
        sfkit.path("spiceinit")  # copied into every run folder
        env = sfkit.ngspice_env()
    except sfkit.KitError as error:
        print(f"first_point: {error}", file=sys.stderr)
        return 1

    setup = tomllib.loads(args.grid.read_text())
    limits = setup["finger"]
    corners = setup["corners"]

    def simulate(points, build=BUILD):
        jobs, keys = [], []
        for name, kind, sizes, dut in points:
            for corner_name, corner in corners.items():
                folder = build / name / corner_name
                jobs.append((folder, deck(f"{name} {corner_name}", dut, corner, setup, kit_files), env))
                keys.append((name, kind, sizes, corner_name))
        results = run_all(jobs)
        table = {}
        for (name, kind, sizes, corner_name), raw in zip(keys, results):
            table[(name, corner_name)] = (kind, sizes, figures(raw, corners[corner_name], setup))
        return table

    # Gate charge per um for each finger rule
    table = simulate([("sg13g2_inv_4", "kit", {}, kit_wrapper("sg13g2_inv_4"))])
    target = table[("sg13g2_inv_4", "tt")][2]["cin"]
    kit = {corner_name: table[("sg13g2_inv_4", corner_name)][2] for corner_name in corners}
    print(f"sg13g2_inv_4 Cin at tt: {target * 1e15:.3f} fF")

    # Committed cells from other netlists, against their own twin
    if args.netlists:
        committed = []
        for cell in COMMITTED:
            path = args.netlists.resolve() / f"{cell}.spice"
            committed.append((cell, "committed", {}, netlist_wrapper(path, cell)))
        table.update(simulate(committed, BUILD.with_name(f"{BUILD.name}_{args.netlists.name}")))
        ref = {corner_name: table[("sf_inv_4_cmos", corner_name)][2] for corner_name in corners}
        write_results(out, table, ref, kit, setup, "sf_inv_4_cmos", {}, None)
        return 0

    charge = {}
    calibration_points = []
    (p1, n1), (p2, n2) = setup["calibration"]["splits"]
    for rule in limits["targets"]:
        rule_limits = dict(limits, target=rule)
        calibration = []
        for pmos, nmos in setup["calibration"]["splits"]:
            lines, devices = twin_subckt("dut", pmos, nmos, rule_limits)
            calibration.append((f"cal_p{pmos:.2f}_n{nmos:.2f}_{rule_name(rule)}", "calibration",
                                drawn_sizes(devices, ["mpp", "mpd"], rule), lines))
        table.update(simulate(calibration))
        calibration_points += calibration
        c1 = table[(calibration[0][0], "tt")][2]["cin"]
        c2 = table[(calibration[1][0], "tt")][2]["cin"]
        det = p1 * n2 - p2 * n1
        charge[rule] = ((c1 * n2 - c2 * n1) / det, (p1 * c2 - p2 * c1) / det)
        print(f"gate charge per um at tt, fingers {rule_name(rule)}: "
              f"pmos {charge[rule][0] * 1e15:.3f} fF, nmos {charge[rule][1] * 1e15:.3f} fF")

    # Twin split sweep
    twins = []
    for rule in limits["targets"]:
        cp, cn = charge[rule]
        for pmos in setup["twin"]["pmos"]:
            nmos = (target - cp * pmos) / cn
            lines, devices = twin_subckt("dut", pmos, nmos, dict(limits, target=rule))
            sizes = drawn_sizes(devices, ["mpp", "mpd"], rule)
            name = f"twin_p{sizes['mpp']:.2f}_n{sizes['mpd']:.2f}_{rule_name(rule)}"
            twins.append((name, "twin", sizes, lines))
    table.update(simulate(twins))
    rank = {c: sorted(twins, key=lambda t: table[(t[0], c)][2]["td_1p0"]) for c in corners}
    twin = rank["tt"][0][0]
    print(f"twin: {twin} (best at ss: {rank['ss'][0][0]})")
    ref = {corner_name: table[(twin, corner_name)][2] for corner_name in corners}

    # Input charge model for the NCMOS grid
    rule = table[(twin, "tt")][1]["finger"]
    rule_limits = dict(limits, target=rule)
    samples = [(table[(name, "tt")][1], table[(name, "tt")][2]["cin"])
               for name, kind, sizes, _ in calibration_points + twins if sizes["finger"] == rule]
    model = fit_charge(samples)
    probe = dict(setup["calibration"]["probe"])
    lines, devices = ncmos_subckt("dut", probe, rule_limits)
    probe_sizes = drawn_sizes(devices, ["xmpre", "xnpre", "mpu", "mpp", "mpd"], rule)
    probe_name = f"probe_{rule_name(rule)}"
    table.update(simulate([(probe_name, "calibration", probe_sizes, lines)]))
    offset = table[(probe_name, "tt")][2]["cin"] - predict(model, probe_sizes)
    print(f"input charge model, fingers {rule_name(rule)}: " +
          ", ".join(f"{key} {value * 1e15:.3f} fF" for key, value in model.items()) +
          f", pre-driver offset {offset * 1e15:.3f} fF")

    # NCMOS grid, drawn with the twin's finger rule
    points = []
    axes = setup["ncmos"]
    for mpu in axes["mpu"]:
        for mpp in axes["mpp"]:
            for share in axes["mpd_share"]:
                for ratio in axes["pre_n_to_p"]:
                    mpd = solve_width(lambda w: device_charge(model, "n", w, rule_limits),
                                      share * target)
                    left = (target - offset - device_charge(model, "n", mpd, rule_limits)
                            - device_charge(model, "p", mpp, rule_limits))
                    xmpre = solve_width(
                        lambda w: device_charge(model, "p", w, rule_limits)
                        + device_charge(model, "n", ratio * w, rule_limits), left)
                    xnpre = ratio * xmpre
                    if xmpre is None or min(xmpre, xnpre) < limits["min"]:
                        continue
                    sizes = {"mpu": mpu, "mpp": mpp, "mpd": mpd, "xmpre": xmpre, "xnpre": xnpre}
                    lines, devices = ncmos_subckt("dut", sizes, rule_limits)
                    drawn = drawn_sizes(devices, ["xmpre", "xnpre", "mpu", "mpp", "mpd"], rule)
                    name = f"ncmos_u{mpu:g}_p{mpp:g}_d{share:g}_r{ratio:g}"
                    points.append((name, "ncmos", drawn, lines))
    table.update(simulate(points))

    # Committed schematics
    committed = []
    for cell in COMMITTED:
        path = ROOT / "cells" / cell / f"{cell}.spice"
        if path.exists():
            committed.append((cell, "committed", schematic_sizes(path), file_wrapper(path, cell)))
    table.update(simulate(committed))

    # Objective
    goal = setup["objective"]
    best, best_score = None, None
    scores = {}
    for name, kind, _, _ in points:
        ok, worst = True, None
        for corner_name in corners:
            cmp = compare(table[(name, corner_name)][2], ref[corner_name], setup)
            for load in setup["bench"]["loads_pf"]:
                s = tag(load)
                if cmp[f"t90_ratio_{s}"] is None or cmp[f"t90_ratio_{s}"] > goal["t90_ratio_max"]:
                    ok = False
                if cmp[f"speedup_{s}"] is not None:
                    worst = cmp[f"speedup_{s}"] if worst is None else min(worst, cmp[f"speedup_{s}"])
            ratio = cmp["cin_ratio"]
            if ratio is None or not goal["cin_ratio_min"] <= ratio <= goal["cin_ratio_max"]:
                ok = False
        scores[name] = (ok, worst)
        if ok and worst is not None and (best_score is None or worst > best_score):
            best, best_score = name, worst
    print(f"chosen: {best} (worst-load speed-up {best_score:.4f})" if best else "chosen: none")

    write_results(out, table, ref, kit, setup, twin, scores, best)

    if best:
        for name in ["sf_inv_4", "sf_inv_4_cmos"]:
            if (name, "tt") in table:
                want = table[(best if name == "sf_inv_4" else twin, "tt")][1]
                have = table[(name, "tt")][1]
                if any(abs(have.get(key, 0) - value) > 1e-6 for key, value in want.items()
                       if key != "finger"):
                    print(f"warning: {name} differs from the study point: {have} against {want}")
    return 0


def write_results(path, table, ref, kit, setup, twin, scores, best):
    fields = None
    with open(path, "w", newline="") as stream:
        for (name, corner_name), (kind, sizes, fig) in table.items():
            cmp = compare(fig, ref[corner_name], setup)
            stock = compare(fig, kit[corner_name], setup)
            row = {"point": name, "kind": kind, "corner": corner_name}
            row["finger"] = rule_name(sizes["finger"]) if "finger" in sizes else ""
            for key in ["mpu", "mpp", "mpd", "xmpre", "xnpre"]:
                row[key] = sizes.get(key, "")
                row[f"{key}_ng"] = sizes.get(f"{key}_ng", "")
            row["twin"] = "yes" if name == twin else ""
            row["feasible"] = {True: "yes", False: "no"}.get(scores.get(name, (None,))[0], "")
            row["chosen"] = "yes" if name == best else ""
            row.update({key: fmt(value) for key, value in fig.items()})
            row.update({key: fmt(value) for key, value in cmp.items()})
            row["stock_speedup_1p0"] = fmt(stock["speedup_1p0"])
            if fields is None:
                fields = list(row)
                writer = csv.DictWriter(stream, fieldnames=fields)
                writer.writeheader()
            writer.writerow(row)
    print(f"wrote {path}")


def fit_charge(samples):
    keys = ["pmos_um", "nmos_um", "pmos_finger", "nmos_finger"]
    rows = []
    for sizes, cin in samples:
        rows.append(([sizes["mpp"], sizes["mpd"], sizes["mpp_ng"], sizes["mpd_ng"]], cin))
    normal = [[sum(x[i] * x[j] for x, _ in rows) for j in range(4)] + [sum(x[i] * y for x, y in rows)]
              for i in range(4)]
    for col in range(4):
        pivot = max(range(col, 4), key=lambda row: abs(normal[row][col]))
        normal[col], normal[pivot] = normal[pivot], normal[col]
        for row in range(4):
            if row != col:
                factor = normal[row][col] / normal[col][col]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[col])]
    return {key: normal[i][4] / normal[i][i] for i, key in enumerate(keys)}


def predict(model, sizes):
    total = 0.0
    for key in ["xmpre", "mpp"]:
        total += model["pmos_um"] * sizes[key] + model["pmos_finger"] * sizes[f"{key}_ng"]
    for key in ["xnpre", "mpd"]:
        total += model["nmos_um"] * sizes[key] + model["nmos_finger"] * sizes[f"{key}_ng"]
    return total


def device_charge(model, kind, width, limits):
    max_finger = limits["pmos_max"] if kind == "p" else limits["nmos_max"]
    total, count = fingers(width, max_finger, limits["min"], limits["target"])
    return model[f"{'pmos' if kind == 'p' else 'nmos'}_um"] * total + \
        model[f"{'pmos' if kind == 'p' else 'nmos'}_finger"] * count


def solve_width(charge, goal):
    # Each added finger lowers the charge, so the first width on the 0.01 um grid that reaches
    # the goal is taken instead of a bisection.
    width = 0.30
    while width < 60.0:
        if charge(width) >= goal:
            return width
        width = round(width + 0.01, 2)
    return None


def rule_name(rule):
    return f"f{rule:.2f}" if rule else "widest"


def drawn_sizes(devices, keys, rule):
    sizes = {"finger": rule}
    for (line, total, count), key in zip(devices, keys):
        sizes[key] = total
        sizes[f"{key}_ng"] = count
    return sizes


def schematic_sizes(path):
    names = {"XMPRE": "xmpre", "XNPRE": "xnpre", "XMPU": "mpu", "XMPP": "mpp", "XMPD": "mpd"}
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            width = re.search(r"\bw=([0-9.]+)u", line)
            count = re.search(r"\bng=([0-9]+)", line)
            sizes[names[words[0]]] = float(width.group(1))
            sizes[names[words[0]] + "_ng"] = int(count.group(1))
    return sizes


def fmt(value):
    if value is None:
        return ""
    return f"{value:.6g}"


if __name__ == "__main__":
    sys.exit(main())
