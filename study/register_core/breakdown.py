#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches import paths  # noqa: E402
from benches.figures import FigureError, need, read_log  # noqa: E402
from benches.paths import PathError  # noqa: E402
from sfkit import kit  # noqa: E402

RUNS = ROOT / "build" / "study" / "register_core" / "breakdown"
SUPPLIES = paths.SUPPLIES
STAGE = ("XMPU", "XMPP", "XMPD")  # output devices, right of the core
PATH_NETS = ("CLK", "cn", "cp", "m1", "m2", "sb", "sl", "S")
MAX_JOBS = 6
VDD = 1.2
HOLD = 0.1  # of VDD, how near its rail a settled Q lies
LOAD = "1p"
RUN_TIMEOUT = 1800  # s
COUPLING_RULE = ("a capacitor between two signal nets is given half to each, a capacitor between a signal net "
                 "and VDD or VSS wholly to the signal net, and one between VDD and VSS half to each")
BASE_RULE = ("each net row adds one net's wiring to the diffusion variant and is costed against it, because the "
             "extracted devices differ from the schematic's in diffusion and in the kit's pre_layout allowance, "
             "which the diffusion rows cost once; each without row removes one net's wiring from the whole")
COLUMNS = ["variant", "net", "rise_ps", "fall_ps", "avg_ps", "added_ps", "status"]
PATH_COLUMNS = ["net", "driver", "gate", "worst_ohm", "wiring_ff", "coupling_ff"]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BreakdownError(Exception):
    pass


# NETLIST

class Netlist:
    def __init__(self, cell, ports, devices, resistors, capacitors):
        self.cell = cell
        self.ports = ports
        self.devices = devices  # dicts: name, nodes (drain, gate, source, bulk), model, params
        self.resistors = resistors  # (name, node, node, ohms)
        self.capacitors = capacitors  # (name, node, node, farads)

    def nets(self):
        found = {}
        for node in self.nodes():
            found.setdefault(net_key(node), base_name(node))
        for port in self.ports:
            found[port.lower()] = port
        return found

    def nodes(self):
        nodes = list(self.ports)
        for device in self.devices:
            nodes += device["nodes"]
        for _, first, second, _ in self.resistors + self.capacitors:
            nodes += [first, second]
        return nodes


def base_name(node):
    return node.split("__")[0]


def net_key(node):
    return base_name(node).lower()


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def joined_lines(lines):
    joined = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise BreakdownError(f"a continuation line opens the subcircuit: {stripped}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def read_netlist(path, cell):
    try:
        lines = joined_lines(paths.subcircuit(path, cell))
    except PathError as error:
        raise BreakdownError(str(error)) from error
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    if not ports:
        raise BreakdownError(f"{path}: {cell} has no ports")

    devices, resistors, capacitors = [], [], []
    for line in lines[1:-1]:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            match = paths.DEVICE.match(line)
            if not match:
                raise BreakdownError(f"{path}: cannot read the device line {words[0]}")
            name, drain, gate, source, bulk, model, params = match.groups()
            devices.append({"name": name, "nodes": [drain, gate, source, bulk], "model": model, "params": params})
        elif kind in "RC" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise BreakdownError(f"{path}: cannot read the value of {words[0]}: {error}") from error
            if not (math.isfinite(value) and value > 0):
                raise BreakdownError(f"{path}: {words[0]} has the value {words[3]}")
            element = (words[0], words[1], words[2], value)
            if kind == "R":
                if net_key(words[1]) != net_key(words[2]):
                    raise BreakdownError(f"{path}: the resistor {words[0]} joins the nets "
                                         f"{base_name(words[1])} and {base_name(words[2])}")
                resistors.append(element)
            else:
                capacitors.append(element)
        else:
            raise BreakdownError(f"{path}: cannot read the line {line}")
    if not devices:
        raise BreakdownError(f"{path}: {cell} has no devices")
    return Netlist(cell, ports, devices, resistors, capacitors)


def device_width(device):
    values = dict(word.split("=", 1) for word in device["params"].split() if "=" in word)
    try:
        width = spice_number(values["w"])
        fingers = int(round(spice_number(values.get("ng", "1"))))
    except (KeyError, ValueError) as error:
        raise BreakdownError(f"{device['name']}: cannot read its width and fingers") from error
    if width <= 0 or fingers < 1:
        raise BreakdownError(f"{device['name']}: width {width:g} in {fingers} fingers")
    return width, fingers


# VARIANTS

def is_supply(net):
    return net.upper() in SUPPLIES


def capacitor_share(first, second, net):
    """Share of a capacitor between nets first and second that goes to net."""
    owners = [name for name in (first, second) if not is_supply(name)] or [first, second]
    return sum(1 for name in owners if name.lower() == net.lower()) / len(owners)


def variant(netlist, kept=(), resistors=True, capacitors=True):
    """The extracted devices with the wiring of the kept nets alone: every other net is merged into
    one node, its resistors shorted and its share of each capacitor dropped. Without resistors the
    kept nets are merged too, and without capacitors their share is dropped as well."""
    names = netlist.nets()
    kept = {net.lower() for net in kept}
    unknown = sorted(kept - set(names))
    if unknown:
        raise BreakdownError(f"{netlist.cell} has no net {', '.join(unknown)}")
    split = kept if resistors else set()

    def node_of(node):
        key = net_key(node)
        return node if key in split else names[key]

    devices = [dict(device, nodes=[node_of(node) for node in device["nodes"]]) for device in netlist.devices]
    wires = [element for element in netlist.resistors if net_key(element[1]) in split]
    loads = []
    for name, first, second, farads in netlist.capacitors if capacitors else ():
        share = sum(capacitor_share(base_name(first), base_name(second), names[key]) for key in kept)
        ends = node_of(first), node_of(second)
        if share > 0 and ends[0] != ends[1]:
            loads.append((name, ends[0], ends[1], farads * share))
    return Netlist(netlist.cell, netlist.ports, devices, wires, loads)


def pre_layout(netlist):
    """The same devices with the kit's schematic allowance for layout (pre_layout=1) put back."""
    devices = []
    for device in netlist.devices:
        params, count = re.subn(r"\bpre_layout=\S+", "pre_layout=1", device["params"])
        if count != 1:
            raise BreakdownError(f"{device['name']} has no pre_layout parameter to set")
        devices.append(dict(device, params=params))
    return Netlist(netlist.cell, netlist.ports, devices, netlist.resistors, netlist.capacitors)


def wired_nets(netlist):
    """Nets that own some wiring by the capacitor rule, in the order of the netlist."""
    names = netlist.nets()
    owned = {}
    for _, first, _, _ in netlist.resistors:
        owned[net_key(first)] = True
    for _, first, second, _ in netlist.capacitors:
        for node in (first, second):
            if capacitor_share(base_name(first), base_name(second), base_name(node)) > 0:
                owned[net_key(node)] = True
    return [names[key] for key in names if key in owned]


def spice(netlist, title):
    lines = [f"* {title}", f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {device['params']}")
    for name, first, second, value in netlist.resistors + netlist.capacitors:
        lines.append(f"{name} {first} {second} {value:.10g}")
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def subcircuit_text(path, cell):
    try:
        return "\n".join(paths.subcircuit(path, cell)) + "\n"
    except PathError as error:
        raise BreakdownError(str(error)) from error


def net_capacitance(netlist, net):
    """Every capacitor with an end on net, in F, and the part of it to other signal nets."""
    total = coupling = 0.0
    for _, first, second, farads in netlist.capacitors:
        ends = net_key(first), net_key(second)
        if net.lower() not in ends:
            continue
        total += farads
        other = ends[1] if ends[0] == net.lower() else ends[0]
        if other != net.lower() and not is_supply(other):
            coupling += farads
    return total, coupling


# DECK

PINS = {"CLK": "clk_dut", "D": "d_dut", "RESET_B": "rb_dut", "Q": "q", "Q_N": "qn", "VDD": "vdd_dut", "VSS": "0"}


def model_header():
    models = kit.path("models_lv").parent
    lines = []
    for file, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")):
        if not (models / file).is_file():
            raise BreakdownError(f"kit model file {models / file} does not exist")
        lines.append(f".lib {models / file} {section}")
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    return lines


def deck(cell, ports, load=LOAD):
    if sorted(port.upper() for port in ports) != sorted(PINS):
        raise BreakdownError(f"{cell} has the ports {' '.join(ports)}, and the deck drives {' '.join(PINS)}")
    pins = " ".join(PINS[port.upper()] for port in ports)
    lines = [
        f"* CLK to Q of {cell} into {load} at tt, the first two rising CLK edges of benches/clk2q.sp",
        *model_header(),
        ".option seed=1",
        ".temp 25",
        f".param vdd={VDD}",
        f".param cload={load}",
        ".include cells.spice",
        "",
        "vdd vdd 0 {vdd}",
        "vdut vdd_dut 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 5n 30p 30p 9.97n 20n)",
        "vd d 0 pwl(0 {vdd} 18n {vdd} 18.03n 0 38n 0 38.03n {vdd})",
        "vrb rb 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2.5n 0 2.53n {vdd})",
        "",
        "xc1 c1 clk vdd 0 sg13g2_inv_1",
        "xc2 c2 c1 vdd 0 sg13g2_inv_1",
        "vclk_dut c2 clk_dut 0",
        "xd1 d1 d vdd 0 sg13g2_inv_1",
        "xd2 d_dut d1 vdd 0 sg13g2_inv_1",
        "xr1 r1 rb vdd 0 sg13g2_inv_1",
        "xr2 r2 r1 vdd 0 sg13g2_inv_1",
        "vrb_dut r2 rb_dut 0",
        f"xdut {pins} {cell}",
        "cl q 0 {cload}",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear",
        "tran 5p 35n 0 25p",
        "meas tran tclk1 when v(clk_dut)='0.5*vdd' rise=1",
        "meas tran tclk2 when v(clk_dut)='0.5*vdd' rise=2",
        "meas tran tqr when v(q)='0.5*vdd' rise=1 from=3n",
        "meas tran tqf when v(q)='0.5*vdd' fall=1 from=3n",
        "meas tran qreset find v(q) at=4.9n",
        "meas tran qhigh find v(q) at=24.9n",
        "meas tran qlow find v(q) at=34.9n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delays(values, where):
    """Rise and fall CLK to Q in ps from the printed edges, or None and the way the register failed.

    Part of the wiring alone can upset the master at the rising CLK, so a Q that does not take D is
    a result of the variant. A run that did not print its clock edges and Q levels is void.
    """
    try:
        tclk1, tclk2, qreset, qhigh, qlow = need(values, ["tclk1", "tclk2", "qreset", "qhigh", "qlow"], where)
    except FigureError as error:
        raise BreakdownError(str(error)) from error
    if not tclk1 < tclk2:
        raise BreakdownError(f"{where}: the CLK edges are out of their order")
    if abs(qreset / VDD) > HOLD:
        return None, None, "Q not cleared by the reset"
    if abs(qhigh / VDD - 1) > HOLD or not math.isfinite(values.get("tqr", math.nan)):
        return None, None, "Q did not take D = 1 at the first edge"
    if abs(qlow / VDD) > HOLD or not math.isfinite(values.get("tqf", math.nan)):
        return None, None, "Q did not take D = 0 at the second edge"
    tqr, tqf = values["tqr"], values["tqf"]
    if not tclk1 < tqr < tclk2 < tqf:
        return None, None, "Q moved before its CLK edge"
    return (tqr - tclk1) * 1e12, (tqf - tclk2) * 1e12, "ok"


def simulate(folder, cell, netlist_text, drivers_text, ports):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist_text + "\n" + drivers_text)
    (folder / "run.sp").write_text(deck(cell, ports))
    kit.copy_spiceinit(folder)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=kit.ngspice_env(),
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BreakdownError(f"{folder}: ngspice ran past {RUN_TIMEOUT} s") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakdownError(f"{folder}: ngspice failed (exit {result.returncode})")
    try:
        values = read_log(folder / "run.log")
    except FigureError as error:
        raise BreakdownError(str(error)) from error
    return delays(values, str(folder))


# DRIVEN PATHS

def channel(device):
    drain, _, source, _ = device["nodes"]
    return (drain, source), (source, drain)


def drivers(netlist, net):
    """Channel terminals on net that drive it, or the pin of an input port.

    A net with devices to both supplies is the output of a gate, driven by those, and so is a net with
    devices to one supply and a series stack to the other (a NAND or NOR output). Otherwise a net is
    driven through pass devices from the nearest such net, level by level, so that a keeper stack
    (a net with devices to one supply only) never counts as the driver of its storage node.
    """
    by_net = {}
    for device in netlist.devices:
        for here, there in channel(device):
            by_net.setdefault(net_key(here), []).append((device, here, net_key(there)))

    def stack_supply(key, previous, depth=0):
        """The supply that a series stack from key reaches, through nets on two channels only."""
        ends = by_net.get(key, [])
        if len(ends) != 2 or depth > 4:
            return None
        for _, _, there in ends:
            if there == previous:
                continue
            return there if is_supply(there) else stack_supply(there, key, depth + 1)
        return None

    driven = {}
    for key, ends in by_net.items():
        if is_supply(key):
            continue
        supplies = {there for _, _, there in ends if is_supply(there)}
        if len(supplies) == 2:
            driven[key] = [(device, here) for device, here, there in ends if is_supply(there)]
        elif len(supplies) == 1:
            # a NAND or NOR output: one rail through parallel devices, the other through a stack
            stacked = [(device, here) for device, here, there in ends
                       if not is_supply(there) and stack_supply(there, key) not in (None, *supplies)]
            if stacked:
                driven[key] = [(device, here) for device, here, there in ends if is_supply(there)] + stacked
    level = set(driven)
    while level and net.lower() not in driven:
        following = {}
        for key, ends in by_net.items():
            if key in driven or is_supply(key):
                continue
            through = [(device, here) for device, here, there in ends if there in level]
            if through:
                following[key] = through
        driven.update(following)
        level = set(following)

    if net.lower() in driven:
        return driven[net.lower()]
    port = next((port for port in netlist.ports if port.lower() == net.lower()), None)
    if port is not None:
        return [(None, port)]
    raise BreakdownError(f"{netlist.cell}: nothing drives {net}")


def device_label(device, schematic):
    """The schematic's name of an extracted device: same model, gate, channel nets and finger width."""
    if device is None:
        return "pin"
    width, fingers = device_width(device)
    drain, gate, source, _ = (net_key(node) for node in device["nodes"])
    names = []
    for candidate in schematic.devices:
        their_drain, their_gate, their_source, _ = (node.lower() for node in candidate["nodes"])
        their_width, their_fingers = device_width(candidate)
        if (candidate["model"] == device["model"] and their_gate == gate
                and {their_drain, their_source} == {drain, source}
                and abs(their_width / their_fingers - width / fingers) <= 0.01 * width / fingers):
            names.append(candidate["name"])
    return "/".join(names) or device["name"]


def worst_path(netlist, extracted_path, net, schematic):
    """Largest wire resistance from a driver terminal of net to a gate on net, with both ends named."""
    sources = drivers(netlist, net)
    gates = [(device, device["nodes"][1]) for device in netlist.devices if net_key(device["nodes"][1]) == net.lower()]
    if not gates:
        raise BreakdownError(f"{netlist.cell}: no gate on {net}")
    try:
        edges = paths.wires(extracted_path, netlist.cell, [net])
    except PathError as error:
        raise BreakdownError(str(error)) from error

    worst = None
    for source_device, source in sources:
        for gate_device, gate in gates:
            if source != gate and not paths.reach(edges, {source}) & {gate}:
                raise BreakdownError(f"{netlist.cell}: no wire of {net} joins {source} to {gate}")
            try:
                ohms = paths.solve(edges, {source}, {gate}, f"{netlist.cell}: the wiring of {net}")
            except PathError as error:
                raise BreakdownError(str(error)) from error
            if worst is None or ohms > worst[0]:
                worst = (ohms, device_label(source_device, schematic), device_label(gate_device, schematic))
    return worst


# CORE WIDTH

def core_extent(gds, schematic):
    """Left and right edge of the core's active areas, in um, from the drawn gates.

    The core's gates are the leftmost ones, as many as the core has fingers, and their widths must
    be the schematic's, so that a stage that moved into the core is not taken for part of it.
    """
    import klayout.db as db

    if not Path(gds).is_file():
        raise BreakdownError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BreakdownError(f"cannot read {gds}: {error}") from error
    top = layout.top_cells()
    if len(top) != 1:
        raise BreakdownError(f"{gds} has {len(top)} top cells")
    active = db.Region(top[0].begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    poly = db.Region(top[0].begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    gates = sorted((active & poly).merged().each(), key=lambda gate: gate.bbox().center().x)

    core = [device for device in schematic.devices if device["name"].upper() not in STAGE]
    widths = sorted(round(width / fingers * 1e9) for width, fingers in map(device_width, core)
                    for _ in range(fingers))
    count = len(widths)
    if len(gates) <= count:
        raise BreakdownError(f"{gds}: {len(gates)} gates, and the core alone has {count} fingers")
    drawn = sorted(round(gate.bbox().height() * layout.dbu * 1e3) for gate in gates[:count])
    if drawn != widths:
        raise BreakdownError(f"{gds}: the {count} leftmost gates are not the core's fingers")
    if max(gate.bbox().right for gate in gates[:count]) >= min(gate.bbox().left for gate in gates[count:]):
        raise BreakdownError(f"{gds}: the core's gates overlap the output stage in x")

    core_gates = db.Region()
    for gate in gates[:count]:
        core_gates.insert(gate)
    box = active.interacting(core_gates).bbox()
    return box.left * layout.dbu, box.right * layout.dbu


# BREAKDOWN

def folder_name(kind, net):
    return kind if net is None else f"{kind}_{re.sub(r'[^A-Za-z0-9_]', '_', net)}"


def run_all(jobs, cell, drivers_text, ports, folder, workers):
    folders = [folder_name(kind, net) for kind, net, _ in jobs]
    if len(set(folders)) != len(folders):
        raise BreakdownError("two variants would share a run folder")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, folder / folder_name(kind, net), cell, text, drivers_text, ports): (kind, net)
                   for kind, net, text in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def rows_of(results, nets, groups=()):
    """Whole and diffusion rows costed against the schematic, the rows of wiring parts (resistors
    only, capacitors only, one net, a group of nets) against the diffusion variant, and the rows
    without one net as the whole less that variant."""
    def average(key):
        rise, fall, status = results[key]
        if status != "ok":
            raise BreakdownError(f"the {key[0]} variant fails: {status}")
        return (rise + fall) / 2

    schematic, whole, diffusion = (average((kind, None)) for kind in ("schematic", "whole", "diffusion"))

    def row(kind, net, base, sign=1):
        rise, fall, status = results[(kind, net)]
        if status != "ok":
            return {"variant": kind, "net": net or "", "rise_ps": "", "fall_ps": "", "avg_ps": "",
                    "added_ps": "", "status": status}
        return {"variant": kind, "net": net or "", "rise_ps": rise, "fall_ps": fall, "avg_ps": (rise + fall) / 2,
                "added_ps": sign * ((rise + fall) / 2 - base), "status": status}

    def ordering(item):
        return -item["added_ps"] if item["status"] == "ok" else math.inf

    rows = [row(kind, None, schematic) for kind in ("schematic", "whole", "diffusion_prelayout", "diffusion")]
    rows += [row(kind, None, diffusion) for kind in ("resistors_only", "capacitors_only")]
    rows += [row("group", group, diffusion) for group in groups]
    singles = sorted((row("net", net, diffusion) for net in nets), key=ordering)
    without = sorted((row("without", net, whole, -1) for net in nets), key=ordering)
    rows += singles + without
    for kind, group in (("sum_of_nets", singles), ("sum_without", without)):
        failed = [item["net"] for item in group if item["status"] != "ok"]
        rows.append({"variant": kind, "net": "", "rise_ps": "", "fall_ps": "", "avg_ps": "",
                     "added_ps": sum(item["added_ps"] for item in group if item["status"] == "ok"),
                     "status": f"without {' '.join(failed)}, which failed" if failed else "ok"})
    return rows


def fractions(rows):
    """The sums of the net rows and of the rows without one net against the whole extraction cost
    (whole less schematic) and against its wiring cost (whole less diffusion)."""
    by_variant = {row["variant"]: row for row in rows if row["net"] == ""}
    whole = by_variant["whole"]["added_ps"]
    wiring = whole - by_variant["diffusion"]["added_ps"]
    if wiring <= 0 or whole <= 0:
        raise BreakdownError(f"the whole extraction costs {whole:.1f} ps and its wiring {wiring:.1f} ps, "
                             f"so no fraction can be formed")
    found = {}
    for kind in ("sum_of_nets", "sum_without"):
        total = by_variant[kind]["added_ps"]
        found[kind] = {"whole": total / whole, "wiring": total / wiring}
    return found


def source_commit(path):
    """The commit of the file's checkout, marked when the file differs from it, or None outside git."""
    folder = Path(path).resolve().parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", Path(path).name],
                                 cwd=folder, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    if commit.returncode != 0 or changed.returncode != 0:
        return None
    return commit.stdout.strip() + (", modified" if changed.stdout.strip() else "")


def write_csv(path, rows, columns, comment):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.2f}" if key.endswith("_ff") else f"{value:.1f}")
                             if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic", help="cells/NAME/NAME.spice")
    parser.add_argument("extracted", help="build/extracted/NAME.spice from signoff extract (parasitics rc)")
    parser.add_argument("cell")
    parser.add_argument("label")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--drivers", help="netlist that holds sg13g2_inv_1, by default the kit's schematic one")
    parser.add_argument("--gds", help="layout of the cell, for the core width")
    parser.add_argument("--group", action="append", default=[], metavar="NET,NET",
                        help="nets whose wiring is added together in one more row")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--out", default=str(HERE), help="folder of the CSV files")
    args = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[A-Za-z0-9_]+", args.label):
            raise BreakdownError(f"the label {args.label!r} must be letters, digits and underscores")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise BreakdownError(f"--jobs must lie between 1 and {MAX_JOBS}")
        schematic = read_netlist(args.schematic, args.cell)
        extracted = read_netlist(args.extracted, args.cell)
        if not extracted.resistors:
            raise BreakdownError(f"{args.extracted} has no resistors; it needs an RC extraction")
        drivers_path = args.drivers or kit.path("stdcell_spice")
        drivers_text = subcircuit_text(drivers_path, "sg13g2_inv_1")
        names = {**extracted.nets(), **{key: name for key, name in schematic.nets().items()
                                         if key in extracted.nets()}}

        # VARIANTS
        nets = wired_nets(extracted)
        title = f"{args.cell}, variant {{}}, written by study/register_core/breakdown.py from {args.extracted}"
        groups = [[names.get(net.lower(), net) for net in group.split(",")] for group in args.group]
        jobs = [("schematic", None, subcircuit_text(args.schematic, args.cell)),
                ("whole", None, extracted),
                ("diffusion", None, variant(extracted)),
                ("diffusion_prelayout", None, pre_layout(variant(extracted))),
                ("resistors_only", None, variant(extracted, nets, capacitors=False)),
                ("capacitors_only", None, variant(extracted, nets, resistors=False))]
        jobs += [("net", net, variant(extracted, [net])) for net in nets]
        jobs += [("without", net, variant(extracted, [other for other in nets if other != net])) for net in nets]
        jobs += [("group", "+".join(group), variant(extracted, group)) for group in groups]
        jobs = [(kind, net, text if isinstance(text, str) else spice(text, title.format(folder_name(kind, net))))
                for kind, net, text in jobs]
        results = run_all(jobs, args.cell, drivers_text, extracted.ports, Path(args.runs) / args.label, args.jobs)

        # TABLE
        rows = rows_of(results, nets, ["+".join(group) for group in groups])
        for row in rows:
            row["net"] = names.get(row["net"].lower(), row["net"])
        shares = fractions(rows)

        # PATHS
        path_rows = []
        for net in PATH_NETS:
            if net.lower() not in extracted.nets():
                continue
            ohms, driver, gate = worst_path(extracted, args.extracted, net, schematic)
            farads, coupling = net_capacitance(extracted, net)
            path_rows.append({"net": net, "driver": driver, "gate": gate, "worst_ohm": ohms,
                              "wiring_ff": farads * 1e15, "coupling_ff": coupling * 1e15})
        extent = core_extent(args.gds, schematic) if args.gds else None
    except (BreakdownError, kit.KitError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1

    # OUTPUT
    commit = source_commit(args.schematic)
    command = (f"written by study/register_core/breakdown.py {args.schematic} {args.extracted} "
               f"{args.cell} {args.label}" + "".join(f" --group {group}" for group in args.group)
               + (f" (schematic of {commit})" if commit else ""))
    out = Path(args.out)
    write_csv(out / f"breakdown_{args.label}.csv", rows, COLUMNS,
              f"{command}; whole and diffusion rows against the schematic, resistors_only, capacitors_only, group "
              f"and net rows against diffusion, "
              f"without rows as whole less the variant; {COUPLING_RULE}")
    core = (f"; core actives {extent[1] - extent[0]:.3f} um wide, x = {extent[0]:.3f} to {extent[1]:.3f} um "
            f"in {args.gds}" if extent else "")
    write_csv(out / f"breakdown_{args.label}_paths.csv", path_rows, PATH_COLUMNS,
              f"{command}; worst wire resistance from a driver terminal to a gate of the net, "
              f"every capacitor with an end on the net{core}")

    print(f"{args.cell}, CLK to Q into {LOAD} at tt, runs in {Path(args.runs) / args.label}")
    print(f"Capacitors: {COUPLING_RULE}.")
    print(f"Base: {BASE_RULE}.")
    print(f"{'variant':<20} {'net':<8} {'rise':>7} {'fall':>7} {'avg':>7} {'added':>7}  (ps)")
    for row in rows:
        cells = [f"{row[key]:7.1f}" if row[key] != "" else " " * 7
                 for key in ("rise_ps", "fall_ps", "avg_ps", "added_ps")]
        note = f"  {row['status']}" if row["status"] != "ok" else ""
        print(f"{row['variant']:<20} {row['net']:<8} {' '.join(cells)}{note}")
    for kind, found in shares.items():
        print(f"{kind}: {found['whole']:.3f} of the whole extraction cost, {found['wiring']:.3f} of its wiring cost")
    print(f"{'net':<5} {'worst ohm':>9}  {'driver':<16} {'gate':<16} {'wiring fF':>9} {'coupling fF':>11}")
    for row in path_rows:
        print(f"{row['net']:<5} {row['worst_ohm']:9.1f}  {row['driver']:<16} {row['gate']:<16} "
              f"{row['wiring_ff']:9.2f} {row['coupling_ff']:11.2f}")
    if extent is not None:
        print(f"Core actives from x = {extent[0]:.3f} to {extent[1]:.3f} um, {extent[1] - extent[0]:.3f} um wide "
              f"({args.gds})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
