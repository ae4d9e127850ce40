import functools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import paths, timing  # noqa: E402
from benches.figures import FigureError, need, read_log  # noqa: E402
from benches.paths import DEVICE, PathError, PathMiss, net_piece  # noqa: E402
from sfkit import kit  # noqa: E402

RUNS = Path(os.environ.get("SFCELLS_RUNS", ROOT / "build/signoff/sfcells/spec"))
NETLISTS = Path(os.environ.get("SFCELLS_NETLISTS", ROOT / "build/signoff/sfcells/netlists"))
EPSILON_0 = 8.8541878128e-12  # F/m
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff/sfcells.limits.toml").read_text())["corner"]}
LOAD_CURRENT = 10e-6  # levels bench


class HandError(Exception):
    pass


class HandMiss(HandError):
    pass  # a figure outside its tolerance or limit, as against a check that could not run


# SIGN-OFF RUNS

def run_folder(bench, run):
    folder = RUNS / bench / run
    for name in ("run.log", "post.log", "cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise HandError(f"{folder / name} is missing; run `signoff run signoff/sfcells.toml` first")
    return folder


def printed(folder, repeats=()):
    """The figures of a run's post script and the values of its log; repeats as in read_log."""
    try:
        return read_log(folder / "post.log"), read_log(folder / "run.log", repeats)
    except FigureError as error:
        raise HandError(str(error)) from error


def value(values, name):
    try:
        return need(values, [name], "printed values")[0]
    except FigureError as error:
        raise HandError(str(error)) from error


# COMPARISON

def within(measured, hand, tolerance, what):
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand <= 0 or measured <= 0:
        raise HandError(f"{what}: cannot compare {measured:g} with the hand value {hand:g}")
    error = measured / hand - 1
    if abs(error) > tolerance:
        raise HandMiss(f"{what}: {measured:.4g} against the hand value {hand:.4g} "
                        f"({100 * error:+.1f} percent, allowed {100 * tolerance:.0f})")
    return error


def check_edges(trise, tfall, hand_rise, hand_fall, edge_tolerance=0.20, ratio_tolerance=0.10):
    # Each edge alone is loose, because the input ramp adds to both. Their ratio is tight, so a
    # rise and fall that were swapped are caught even where both lie inside the edge tolerance.
    within(trise, hand_rise, edge_tolerance, "rise delay")
    within(tfall, hand_fall, edge_tolerance, "fall delay")
    within(trise / tfall, hand_rise / hand_fall, ratio_tolerance, "rise over fall delay")


# SCHEMATICS AND EXTRACTED NETLISTS

SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}


# wiring solve of benches/paths.py, its errors raised as ours
def handed(function):
    @functools.wraps(function)
    def wrapped(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except PathMiss as error:
            raise HandMiss(str(error)) from error
        except PathError as error:
            raise HandError(str(error)) from error
    return wrapped


subcircuit = handed(paths.subcircuit)
wire_resistance = handed(paths.wire_resistance)
output_paths = handed(paths.output_paths)
device_paths = handed(paths.device_paths)
check_paths = handed(paths.check_paths)


def built(path, how):
    if not path.is_file():
        raise HandError(f"{path} is missing; run `{how}` first")
    return path


def extracted_netlist(cell):
    return built(NETLISTS / f"{cell}.spice", "signoff run signoff/sfcells.toml")


def devices_of(path, cell):
    devices = {}
    for line in subcircuit(path, cell):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        sizes = {key: (float(number), unit) for key, number, unit
                 in re.findall(r"\b(w|l|ng)=([0-9.eE+-]+?)([un]?)(?=\s|$)", rest)}
        try:
            width, length = (sizes[key][0] * SCALE[sizes[key][1]] for key in ("w", "l"))
            fingers = int(sizes["ng"][0]) if "ng" in sizes else 1
        except (KeyError, ValueError) as error:
            raise HandError(f"{path}: cannot read the sizes of {name}") from error
        devices[name] = {"model": model, "d": drain, "g": gate, "s": source, "b": bulk,
                         "w": width, "l": length, "ng": fingers}
    if not devices:
        raise HandError(f"{path}: {cell} holds no sg13_lv device")
    return devices


def schematic_devices(cell):
    path = ROOT / "cells" / cell / f"{cell}.spice"
    if not path.is_file():
        raise HandError(f"{path} is missing")
    return devices_of(path, cell)


def receiver_capacitance(process="tt"):
    return gate_capacitance(devices_of(kit.path("stdcell_spice"), "sg13g2_inv_1"), "A", process)


def net_capacitance(cells_spice, cell, net):
    total = 0.0
    piece = net_piece(net)
    for line in subcircuit(cells_spice, cell):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and (piece.match(words[1]) or piece.match(words[2])):
            total += float(words[3])
    return total


# KIT GATE CAPACITANCE

def gate_capacitance_per_area(model, process):
    # Cox is the oxide permittivity over toxo, with the corner's multiplier on toxo.
    models = kit.path("models_lv")
    corner_text = models.read_text()
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corner_text, re.M | re.S | re.I)
    if not section:
        raise HandError(f"{models} has no section mos_{process}")
    factor = re.search(rf"\.param\s+sg13g2_{model[5:]}_toxo\s*=\s*([0-9.eE+-]+)", section.group(1))
    cards = (models.parent / "sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_{model[5:]}_toxo'.*?epsroxo\s*=\s*([0-9.]+)",
                     cards, re.S)
    if not factor or not card:
        raise HandError(f"cannot read toxo of {model} from the kit's models")
    toxo = float(card.group(1)) * float(factor.group(1))
    return float(card.group(2)) * EPSILON_0 / toxo  # F/m^2


def gate_capacitance(devices, net, process):
    total = 0.0
    for device in devices.values():
        if device["g"] == net:
            area = device["w"] * device["l"] * 1e-12
            total += area * gate_capacitance_per_area(device["model"], process)
    return total


# DEVICES ALONE

def ngspice(folder, title, lines, corner):
    setting = CORNERS[corner]
    return ngspice_deck(folder, title, [f".lib {kit.path('models_lv')} mos_{setting['process']}",
                                        f".temp {setting['temp']}", *lines])


def ngspice_deck(folder, title, lines, repeats=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([f"* {title}", *lines, ".end", ""]))
    kit.copy_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=kit.ngspice_env(),
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HandError(f"ngspice failed in {folder}")
    try:
        return read_log(folder / "run.log", repeats)
    except FigureError as error:
        raise HandError(str(error)) from error


def bench_header(folder):
    """The lines of a sign-off deck that load the models and set the corner."""
    return [line for line in (folder / "run.sp").read_text().splitlines()
            if re.match(r"^\.(lib|include|temp|param vdd|option)", line) and "cells.spice" not in line]


# WAVEFORMS

def waveform(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise HandError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or any(len(line) != len(lines[0]) for line in lines):
        raise HandError(f"{path} holds no table")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise HandError(f"{path}: {error}") from error
    return {name: [row[index] for row in rows] for index, name in enumerate(lines[0])}


def crossing(times, values, level, rising, start=0.0):
    """The first time after start at which the values pass level in the direction given."""
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if times[index] > start and ((before < level <= after) if rising else (before > level >= after)):
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    raise HandError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {start:g} s")


def slews(times, values, vdd):
    """10 to 90 percent rise and 90 to 10 percent fall of the first edge of each kind, in s."""
    low, high = 0.1 * vdd, 0.9 * vdd
    start = crossing(times, values, low, True)
    rise = crossing(times, values, high, True, start) - start
    start = crossing(times, values, high, False)
    fall = crossing(times, values, low, False, start) - start
    return rise, fall


def instance(name, device, d, g, s, b):
    return f"{name} {d} {g} {s} {b} {device['model']} w={device['w']}u l={device['l']}u ng={device['ng']}"


def device_figures(device, corner, folder):
    # Full gate drive, source on its rail. The drain is swept over the first half of the output
    # swing for the average current, held at the other rail for the off current, and fed 10 uA
    # for the drop.
    vdd = CORNERS[corner]["vdd"]
    nmos = device["model"] == "sg13_lv_nmos"
    rail_on, rail_off = (vdd, 0.0) if nmos else (0.0, vdd)
    source = 0.0 if nmos else vdd
    start, stop = (vdd, vdd / 2) if nmos else (0.0, vdd / 2)
    lines = [
        f"vs s 0 {source}", f"vg g 0 {rail_on}", f"vd d 0 {start}", instance("x1", device, "d", "g", "s", "s"),
        f"vs2 s2 0 {source}", f"vg2 g2 0 {rail_off}", f"vd2 d2 0 {vdd - source}",
        instance("x2", device, "d2", "g2", "s2", "s2"),
        f"vs3 s3 0 {source}", f"vg3 g3 0 {rail_on}", f"vd3 d3 0 {source}",
        instance("x3", device, "d3", "g3", "s3", "s3"),
        f"vs4 s4 0 {source}", f"vg4 g4 0 {rail_on}",
        f"i4 d4 0 {-LOAD_CURRENT if nmos else LOAD_CURRENT}",
        instance("x4", device, "d4", "g4", "s4", "s4"),
        ".control", "set num_threads=1", "op",
        "let ioff = abs(i(vd2))", "let irail = abs(i(vs3) + i(vd3))",
        f"let drop = abs(v(d4) - {source})",
        'echo "ioff = $&ioff"', 'echo "irail_on = $&irail"', 'echo "drop = $&drop"',
        f"dc vd {min(start, stop)} {max(start, stop)} 0.005",
        "let iavg = mean(abs(i(vd)))", 'echo "iavg = $&iavg"',
        ".endc",
    ]
    values = ngspice(folder, f"{device['model']} alone", lines, corner)
    return {name: value(values, name) for name in ("ioff", "irail_on", "drop", "iavg")}


# ENERGY-DELAY ROWS

EDP_MAX = 1.0
LOADS = {"0p3": "0.3p", "0p5": "0.5p", "1p0": "1p"}


def worst_edp(ratios, corners=tuple(CORNERS)):
    try:
        need(ratios, corners, "energy-delay ratios")
    except FigureError as error:
        raise HandError(str(error)) from error
    corner = max(corners, key=lambda name: ratios[name])
    return corner, ratios[corner]


def check_edp(ratios, corners=tuple(CORNERS)):
    corner, worst = worst_edp(ratios, corners)
    if not worst <= EDP_MAX:
        raise HandMiss(f"energy-delay ratio {worst:.4f} at {corner}, over {EDP_MAX}")
    return corner, worst


def edp_ratios(load, figure="inv_edp_ratio"):
    ratios = {}
    for corner in CORNERS:
        figures, _ = printed(run_folder("delay", f"{corner}_cload_{LOADS[load]}"))
        ratios[corner] = value(figures, figure)
    return ratios


# REGISTER STATES

# Stack nodes between series devices of both registers: the NAND2 input (dia), the slave's NAND
# gate (isa) and the two keepers. Each is left to settle between its own devices.
STACK_NETS = {"dia", "isa", "kmb", "kmr", "kmp", "ksb", "ksp"}
REGISTER_INPUTS = ("CLK", "D", "RESET_B")


def stored_and_clock(state):
    """Stored Q and held CLK of a register state of the levels and leakage benches (q1clk0 and so on)."""
    match = re.fullmatch(r"q([01])clk([01])", state)
    if not match:
        raise HandError(f"{state!r} is not a register state")
    return int(match.group(1)), int(match.group(2))


def twin_levels(stored, clock):
    """Level of every net of sf_dfrbp_4_cmos but the stack nodes, D held at the stored value."""
    return {"VDD": 1, "VSS": 0, "CLK": clock, "D": stored, "RESET_B": 1, "cn": 1 - clock, "cp": clock,
            "dn": 1 - stored, "m1": 1 - stored, "m2": stored, "sb": stored, "sl": 1 - stored,
            "S": 1 - stored, "Q": stored, "Q_N": 1 - stored}


def bias_lines(cell, devices, levels, groups, floating=STACK_NETS, inputs=REGISTER_INPUTS):
    """Each device alone, its nets held at the rails of their levels, one supply node per group.

    A net in floating settles between its own devices. A high input port is fed from inputs, a
    source that is not measured, as in the bench. Devices that groups does not name are in "core".
    """
    lines = []
    for name, device in devices.items():
        group = groups.get(name, "core")

        def node(net):
            if net in floating:
                return f"free_{net}"
            if net not in levels:
                raise HandError(f"{cell}: net {net} of {name} has no level and does not float")
            if not levels[net]:
                return "0"
            return "inputs" if net in inputs else f"vdd_{group}"

        lines.append(instance(name, device, *(node(device[terminal]) for terminal in ("d", "g", "s", "b"))))
    return lines


def devices_at_bias(cell, devices, levels, groups, corner, folder):
    """Supply current of each group of devices, every device alone at the bias of one state."""
    vdd = CORNERS[corner]["vdd"]
    names = sorted(set(groups.values()) | {"core"})
    lines = [f"vinputs inputs 0 {vdd}"] + [f"v{group} vdd_{group} 0 {vdd}" for group in names]
    lines += bias_lines(cell, devices, levels, groups)
    lines += [".control", "set num_threads=1", "op"]
    for group in names:
        lines += [f"let supply = -i(v{group})", f'echo "idd_{group} = $&supply"']
    lines.append(".endc")
    values = ngspice(folder, f"devices of {cell} alone", lines, corner)
    return {group: value(values, f"idd_{group}") for group in names}


# HAZARD POINTS

def worst_hazard_point(figures, raw, count, key="dfrbp"):
    """The way and point (1 to count) of the worst printed excursion of a hazard run.

    The way is the one whose own worst is the register's, because ways whose D moves at the same
    time share their offsets (arr0 and ret1 both have D falling at 6.5 ns plus tau). The point is
    then the one of that way at the printed offset.
    """
    cell = timing.name(timing.REGISTERS[key])
    worst, offset = value(figures, f"{cell}_excursion_frac"), value(figures, f"{cell}_excursion_at_ps")
    hits = []
    for way in timing.WAYS:
        own = (value(figures, f"{cell}_{way}_excursion_frac"), value(figures, f"{cell}_{way}_excursion_at_ps"))
        for k in range(1, count + 1):
            at = (value(raw, f"tmove_{way}_{key}_{k}") - value(raw, f"tclk_{key}_{k}")) * 1e12
            if own == (worst, offset) and abs(at - offset) < 0.01:
                hits.append((way, k))
    if len(hits) != 1:
        raise HandError(f"the worst excursion of {cell}, {worst:g} at {offset:g} ps, names {len(hits)} points")
    return hits[0]
