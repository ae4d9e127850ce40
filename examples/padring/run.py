import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
import sfkit

SCRIPT = Path(__file__).resolve().with_name("padring.tcl")
PAIRS = 9  # pads whose p2c meets a pad-side A
CELLS = 12  # sfcells instances, each fed on VDD and VSS

DONE = "sfcells example: done"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)\.$")
NO_ACCESS = re.compile(r"^#(macroNoAp|stdCellPinNoAp)\s*=\s*(.*)$")
MEETS = re.compile(r"^sfcells: A of \S+ meets p2c of \S+$")
FED = re.compile(r"^sfcells: \S+ takes [1-9]\d* (VDD|VSS) vias on its band$")

LONG_NET = "y_w1"  # cell_w1 Y to core_far A, across the core
LONG_ENDS = ("( cell_w1 Y )", "( core_far A )")
LONG_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LONG_UM = 1000.0
ANTENNA_CHECKS = {  # the log's line before each check, and the report it writes
    f"sfcells: antenna check of {LONG_NET} on its global route": f"antenna_{LONG_NET}.rpt",
    "sfcells: antenna check of the routed block": "antenna.rpt",
}
NET_VIOLATIONS = re.compile(r"^\[INFO ANT-0002\] Found (.*) net violations\.$")
REPORT_LINES = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Net: \S+$",
    r"^  Pin:\s+\S+ \(\S+\)$",
    r"^    Layer: \S+$",
    r"^      (Partial|Cumulative) area ratio:\s+[\d.]+$",
    r"^      Required ratio:\s+[\d.]+ \([A-Za-z ]+\)\s*(\(VIOLATED\))?\s*$",
)]


class ExampleError(Exception):
    pass


# LOG

def log_problems(log, drc_report, failed_vias):
    """Every reason the run does not count as clean; the reports are None when missing."""
    problems = []
    lines = log.splitlines()
    if DONE not in lines:
        problems.append(f"the run did not reach '{DONE}'")
    for line in lines:
        if line.startswith("[ERROR") or line.startswith("Error:"):
            problems.append(line)
        elif line.startswith("[WARNING DRT-6000]") or line.startswith("[WARNING PDN-"):
            problems.append(line)

    counts = [VIOLATIONS.match(line) for line in lines]
    counts = [found.group(1) for found in counts if found]
    if not counts:
        problems.append("detailed routing printed no violation count")
    elif not counts[-1].isdigit():
        problems.append(f"unreadable violation count '{counts[-1]}'")
    elif int(counts[-1]) != 0:
        problems.append(f"detailed routing ended with {counts[-1]} violations")

    access = {}
    for line in lines:
        found = NO_ACCESS.match(line)
        if found:
            access[found.group(1)] = found.group(2)
    for name in ("macroNoAp", "stdCellPinNoAp"):
        if name not in access:
            problems.append(f"pin access printed no {name}")
        elif access[name] != "0":
            problems.append(f"pins without access: {name} = {access[name]}")

    met = sum(1 for line in lines if MEETS.match(line))
    if met != PAIRS:
        problems.append(f"{met} pad-side pins meet their p2c, not {PAIRS}")
    fed = sum(1 for line in lines if FED.match(line))
    if fed != 2 * CELLS:
        problems.append(f"{fed} bands take supply vias, not {2 * CELLS}")

    if drc_report is None:
        problems.append("detailed routing wrote no DRC report")
    elif drc_report.strip():
        problems.append("the DRC report of detailed routing is not empty")
    if failed_vias is not None and failed_vias.strip():
        problems.append("pdngen reported vias it could not place")
    return problems


# ANTENNAS

def antenna_report_problems(name, text):
    """A report lists only violating nets, so a clean check writes an empty file."""
    if text is None:
        return [f"check_antennas wrote no {name}"]
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if not any(pattern.match(line) for pattern in REPORT_LINES):
            problems.append(f"{name} line {number} is unreadable: '{line}'")
        elif line.startswith("Net: "):
            problems.append(f"{name}: antenna violation on net {line[5:]}")
    return problems


def antenna_problems(log, reports):
    """reports maps each report's name to its text, or to None when it is missing."""
    problems = []
    lines = log.splitlines()
    for marker, name in ANTENNA_CHECKS.items():
        if marker not in lines:
            problems.append(f"the run did not reach '{marker}'")
            continue
        counts = [NET_VIOLATIONS.match(line) for line in lines[lines.index(marker) + 1:]]
        counts = [found.group(1) for found in counts if found]
        if not counts:
            problems.append(f"{name}: check_antennas printed no net violation count")
        elif not counts[0].isdigit():
            problems.append(f"{name}: unreadable net violation count '{counts[0]}'")
        elif int(counts[0]) != 0:
            problems.append(f"{name}: check_antennas found {counts[0]} net violations")
        problems += antenna_report_problems(name, reports.get(name))
    return problems


def route_lengths(def_text, net):
    """Routed wire of one net in a DEF, in micrometres a layer."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    if not units:
        raise ExampleError("the DEF has no UNITS DISTANCE MICRONS")
    found = re.search(rf"^\s*- {re.escape(net)} (.*?);\s*$", def_text, re.M | re.S)
    if not found:
        raise ExampleError(f"the DEF has no net {net}")
    lengths = {}
    for layer, points in re.findall(r"(?:ROUTED|NEW) (\S+)((?: \( [-\d*]+ [-\d*]+(?: -?\d+)? \))+)", found.group(1)):
        corners = re.findall(r"\( ([-\d*]+) ([-\d*]+)", points)
        x, y = corners[0]
        for next_x, next_y in corners[1:]:
            next_x, next_y = (x if next_x == "*" else next_x), (y if next_y == "*" else next_y)
            length = abs(int(next_x) - int(x)) + abs(int(next_y) - int(y))
            lengths[layer] = lengths.get(layer, 0.0) + length / int(units.group(1))
            x, y = next_x, next_y
    return lengths


def long_route_problems(def_text):
    if def_text is None:
        return ["the run wrote no DEF"]
    found = re.search(rf"^\s*- {re.escape(LONG_NET)} (.*?)\+", def_text, re.M)
    if not found or not all(end in found.group(1) for end in LONG_ENDS):
        return [f"{LONG_NET} does not join {' and '.join(LONG_ENDS)}"]
    lengths = route_lengths(def_text, LONG_NET)
    upper = sum(lengths.get(layer, 0.0) for layer in LONG_LAYERS)
    print(f"padring: {LONG_NET} runs {upper:.1f} um on Metal3 and above")
    if upper < LONG_UM:
        return [f"{LONG_NET} runs {upper:.1f} um on Metal3 and above, not {LONG_UM:.0f}"]
    return []


# TRACKS

def track_always_on_pin(pin_width, wire_width, pitch):
    """A wire centred on some track lies wholly on the pin wherever the pin is placed."""
    return round(pin_width - wire_width, 6) >= round(pitch, 6)


def core_side_pin_widths(lef_text):
    height = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text, re.M)
    if not height:
        raise ExampleError("LEF has no SIZE")
    top = float(height.group(2))
    widths = {}
    for pin, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", lef_text, re.M | re.S):
        if "USE SIGNAL" not in body:
            continue
        for x0, y0, x1, y1 in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", body):
            if abs(float(y1) - top) < 1e-6:
                widths.setdefault(pin, []).append(float(x1) - float(x0))
    return widths


def tech_metal2(tech_lef_text):
    layer = re.search(r"^LAYER Metal2\n(.*?)^END Metal2", tech_lef_text, re.M | re.S)
    if not layer:
        raise ExampleError("technology LEF has no Metal2")
    values = {}
    for key in ("PITCH", "WIDTH"):
        found = re.search(rf"^\s*{key}\s+([\d.]+)\s*;", layer.group(1), re.M)
        if not found:
            raise ExampleError(f"technology LEF has no Metal2 {key}")
        values[key] = float(found.group(1))
    return values


def flow_metal2_pitch(make_tracks_text):
    found = re.search(r"^make_tracks Metal2 .*-x_pitch ([\d.]+)", make_tracks_text, re.M)
    if not found:
        raise ExampleError("make_tracks.tcl sets no Metal2 x pitch")
    return float(found.group(1))


def track_report(lef_dir, tech_lef, make_tracks):
    metal2 = tech_metal2(tech_lef.read_text())
    pitches = {"technology LEF": metal2["PITCH"], "ORFS make_tracks": flow_metal2_pitch(make_tracks.read_text())}
    lines, problems = [], []
    lefs = sorted(lef_dir.glob("sf_*.lef"))
    if not lefs:
        raise ExampleError(f"no sfcells LEF in {lef_dir}")
    for lef in lefs:
        for pin, widths in core_side_pin_widths(lef.read_text()).items():
            for width in widths:
                for source, pitch in pitches.items():
                    ok = track_always_on_pin(width, metal2["WIDTH"], pitch)
                    lines.append(f"{lef.stem} {pin}: {width:.3f} wide, {source} pitch {pitch:.2f}: {'covered' if ok else 'NOT covered'}")
                    if not ok:
                        problems.append(lines[-1])
    return lines, problems


# RUN

def main():
    parser = argparse.ArgumentParser(description="Place and route the pad-ring example and judge its log.")
    parser.add_argument("--results", default="build/padring")
    parser.add_argument("--lef", default="lef", help="folder of sfcells LEF abstracts")
    args = parser.parse_args()

    try:
        openroad = shutil.which("openroad")
        if not openroad:
            raise ExampleError("missing tool: openroad")
        tech_lef = sfkit.path("tech_lef")
        if not os.environ.get("FLOW_HOME"):
            raise ExampleError("FLOW_HOME is not set")
        make_tracks = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/make_tracks.tcl"
        if not make_tracks.exists():
            raise ExampleError(f"missing file: {make_tracks}")

        lines, problems = track_report(ROOT / args.lef, tech_lef, make_tracks)
        print("\n".join(lines))

        results = ROOT / args.results
        if results.exists():
            shutil.rmtree(results)
        results.mkdir(parents=True)
        cells = [name for name in tomllib.loads((ROOT / "signoff/cells.toml").read_text())["library"]["cells"]
                 if not name.startswith("sf_row_")]
        env = dict(os.environ, RESULTS_DIR=str(results), SFCELLS_LEF=args.lef, SFCELLS_CELLS=" ".join(cells))
        start = time.monotonic()
        run = subprocess.run([openroad, "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, env=env,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
        print(f"padring: openroad ran {time.monotonic() - start:.1f} s")
        log = run.stdout + run.stderr
        (results / "run.log").write_text(log)
        if run.returncode != 0:
            problems.append(f"openroad exited {run.returncode}")

        def read(name):
            path = results / name
            return path.read_text() if path.exists() else None

        problems += log_problems(log, read("route_drc.rpt"), read("pdn_failed_vias.rpt"))
        problems += antenna_problems(log, {name: read(name) for name in ANTENNA_CHECKS.values()})
        problems += long_route_problems(read("padring.def"))
    except (ExampleError, sfkit.KitError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        problems = [str(error)]

    for problem in dict.fromkeys(problems):
        repeats = problems.count(problem)
        print(f"padring: {problem}" + (f" ({repeats} times)" if repeats > 1 else ""), file=sys.stderr)
    print(f"padring: {'FAIL' if problems else 'PASS'} ({args.results}/run.log)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
