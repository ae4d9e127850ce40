import argparse
import re
import sys
from pathlib import Path

import numpy

# limits of "Drawing the output path" in the architecture
Y_LIMIT = 5.0  # ohm, Y port to the output device
SUPPLY_LIMIT = 10.0  # ohm, output device to its band
LIMITS = {"y": Y_LIMIT, "supply": SUPPLY_LIMIT}

SUPPLIES = ("VDD", "VSS")
ROLES = ("mpu", "mpp", "mppa", "mpd")
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


class PathError(Exception):
    pass


class PathMiss(PathError):
    pass  # a path over its limit, as against a netlist that could not be read


# NETLIST

def subcircuit(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read {path}: {error}") from error
    body = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise PathError(f"{path} has no subcircuit {cell}")
    return body.group(0).splitlines()


def net_piece(net):
    return re.compile(rf"^{re.escape(net)}(__\S+)?$", re.I)


def base_name(net):
    return net.split("__")[0].upper()


# WIRING SOLVE

def wire_resistance(cells_spice, cell, net, terminals):
    """Resistance of the extracted wiring of net from its port to the given device terminals, all joined."""
    piece = net_piece(net)
    edges = []
    for line in subcircuit(cells_spice, cell):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and piece.match(words[1]) and piece.match(words[2]):
            try:
                edges.append((words[1], words[2], float(words[3])))
            except ValueError as error:
                raise PathError(f"{cells_spice}: cannot read the resistor {words[0]}") from error
    ground = set(terminals)
    if not ground:
        raise PathError(f"{cell}: no device terminal given on {net}")
    if net in ground:
        return 0.0

    # keep the nodes that the port reaches
    reached = {net}
    grown = True
    while grown:
        grown = False
        for a, b, _ in edges:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    if not reached & ground:
        raise PathError(f"{cell}: no wire of {net} reaches {', '.join(sorted(ground))}")

    unknown = sorted(reached - ground)
    index = {node: position for position, node in enumerate(unknown)}
    conductance = numpy.zeros((len(unknown), len(unknown)))
    for a, b, ohms in edges:
        if a not in reached or b not in reached or ohms <= 0:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += 1.0 / ohms
                if there in index:
                    conductance[index[here], index[there]] -= 1.0 / ohms
    current = numpy.zeros(len(unknown))
    current[index[net]] = 1.0
    try:
        voltage = numpy.linalg.solve(conductance, current)
    except numpy.linalg.LinAlgError as error:
        raise PathError(f"{cell}: the wiring of {net} leaves a node without a path to the devices") from error
    return float(voltage[index[net]])


def output_paths(cells_spice, cell, kind, supply):
    """Resistance of Y and of the supply between the ports and the output devices of one type."""
    devices = [device for device in output_devices(cells_spice, cell).values()
               if device["model"] == kind and device["supply"] == supply]
    if not devices:
        raise PathError(f"{cell}: no {kind} between Y and {supply} in {cells_spice}")
    y_nodes = set().union(*(device["y_nodes"] for device in devices))
    supply_nodes = set().union(*(device["supply_nodes"] for device in devices))
    return (wire_resistance(cells_spice, cell, "Y", y_nodes)
            + wire_resistance(cells_spice, cell, supply, supply_nodes))


# OUTPUT DEVICES

def role_names(cell, model, supply, gates):
    if model == "sg13_lv_nmos" and supply == "VSS" and len(gates) == 1:
        return {gates[0]: "mpd"}
    if model == "sg13_lv_nmos" and supply == "VDD" and len(gates) == 1:
        return {gates[0]: "mpu"}
    if model == "sg13_lv_pmos" and supply == "VDD" and len(gates) == 1:
        return {gates[0]: "mpp"}
    if model == "sg13_lv_pmos" and supply == "VDD" and sorted(gates) == ["A", "H"]:
        return {"H": "mpp", "A": "mppa"}
    raise PathError(f"{cell}: cannot tell the role of the {model} on {', '.join(sorted(gates))} "
                    f"between Y and {supply}")


def output_devices(netlist, cell):
    """Terminals of every output device on Y and on its supply, fingers joined, by role."""
    y_piece = net_piece("Y")
    supply_pieces = {supply: net_piece(supply) for supply in SUPPLIES}
    groups = {}
    for line in subcircuit(netlist, cell):
        line = line.strip()
        match = DEVICE.match(line)
        if not match:
            # A device line that the pattern misses would drop fingers without a word.
            if line.startswith(("X", "x")) and "sg13_lv_" in line:
                raise PathError(f"{netlist}: cannot read the device line {line.split()[0]}")
            continue
        _, drain, gate, source, _, model, _ = match.groups()
        for y_end, other in ((drain, source), (source, drain)):
            supply = next((name for name, piece in supply_pieces.items() if piece.match(other)), None)
            if not supply or not y_piece.match(y_end):
                continue
            key = (model, base_name(gate))
            group = groups.setdefault(key, {"model": model, "gate": key[1], "supply": supply,
                                            "y_nodes": set(), "supply_nodes": set()})
            if group["supply"] != supply:
                raise PathError(f"{cell}: the {model} on {key[1]} has fingers from Y to both VDD and VSS")
            group["y_nodes"].add(y_end)
            group["supply_nodes"].add(other)
    if not groups:
        raise PathError(f"{cell}: no output device between Y and VDD or VSS in {netlist}")

    # roles
    kinds = {}
    for group in groups.values():
        kinds.setdefault((group["model"], group["supply"]), []).append(group["gate"])
    devices = {}
    for (model, supply), gates in kinds.items():
        for gate, role in role_names(cell, model, supply, gates).items():
            devices[role] = groups[(model, gate)]
    return {role: devices[role] for role in ROLES if role in devices}


def device_paths(netlist, cell):
    """Y path and supply path of every output device, in ohm."""
    devices = output_devices(netlist, cell)

    # A netlist with capacitance only has its terminals on the ports and would give 0 ohm.
    resistors = [words for words in map(str.split, subcircuit(netlist, cell))
                 if len(words) >= 4 and words[0][0] in "Rr"]
    for net in sorted({"Y", *(device["supply"] for device in devices.values())}):
        piece = net_piece(net)
        if not any(piece.match(words[1]) and piece.match(words[2]) for words in resistors):
            raise PathError(f"{netlist}: {cell} has no wire resistance on {net}; it needs an RC extraction")

    paths = {}
    for role, device in devices.items():
        paths[role] = {
            "supply_net": device["supply"],
            "y": wire_resistance(netlist, cell, "Y", device["y_nodes"]),
            "supply": wire_resistance(netlist, cell, device["supply"], device["supply_nodes"]),
        }
    return paths


# LIMITS

def worst_paths(paths, kinds=tuple(LIMITS)):
    if not paths:
        raise PathError("no output device to check")
    worst = {}
    for kind in kinds:
        role = max(paths, key=lambda name: paths[name][kind])
        worst[kind] = (role, paths[role][kind])
    return worst


def check_paths(paths, kinds=tuple(LIMITS)):
    worst = worst_paths(paths, kinds)
    misses = [f"{'Y' if kind == 'y' else path['supply_net']} path of {role} is {path[kind]:.3g} ohm, "
              f"over {LIMITS[kind]:g}"
              for kind in kinds for role, path in paths.items() if not path[kind] <= LIMITS[kind]]
    if misses:
        raise PathMiss("; ".join(misses))
    return worst


def figures(cell, paths):
    values = {}
    for role, path in paths.items():
        values[f"{cell}_{role}_y_ohm"] = path["y"]
        values[f"{cell}_{role}_supply_ohm"] = path["supply"]
    for kind, (_, ohms) in worst_paths(paths).items():
        values[f"{cell}_{kind}_worst_ohm"] = ohms
    return values


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist, as written by signoff extract")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        paths = device_paths(args.netlist, args.cell)
    except PathError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1

    for name, value in figures(args.cell, paths).items():
        print(f"{name} = {value:.6g}")
    try:
        check_paths(paths)
    except PathMiss as error:
        print(f"paths: {args.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
