import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy

# limits of "Drawing the output path" in the architecture
OUTPUT_LIMIT = 5.0  # ohm, output pin to the output device
SUPPLY_LIMIT = 10.0  # ohm, output device to its band
LIMITS = {"y": OUTPUT_LIMIT, "supply": SUPPLY_LIMIT}  # y for the output pin, Y or Q

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "signoff" / "cells.toml"
SUPPLIES = ("VDD", "VSS")
OUTPUTS = ("Y", "Q")  # gates, registers
ROLES = ("mpu", "mpp", "mppa", "mppb", "mpd")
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

def wires(cells_spice, cell, nets):
    """Resistors of the extracted wiring whose both ends lie on one of nets."""
    pieces = [net_piece(net) for net in nets]
    found = []
    for line in subcircuit(cells_spice, cell):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and any(piece.match(words[1]) and piece.match(words[2])
                                                            for piece in pieces):
            try:
                found.append((words[1], words[2], float(words[3])))
            except ValueError as error:
                raise PathError(f"{cells_spice}: cannot read the resistor {words[0]}") from error
    return found


def reach(edges, start):
    reached = set(start)
    grown = True
    while grown:
        grown = False
        for a, b, _ in edges:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    return reached


def solve(edges, sources, ground, what):
    """Resistance from the sources, all joined, to the ground nodes, all joined."""
    if sources & ground:
        return 0.0
    reached = reach(edges, sources)
    unknown = sorted(reached - ground - sources)
    index = {node: position + 1 for position, node in enumerate(unknown)}
    index.update({node: 0 for node in sources})
    conductance = numpy.zeros((len(unknown) + 1, len(unknown) + 1))
    for a, b, ohms in edges:
        if a not in reached or b not in reached or ohms <= 0:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index and index.get(there) != index[here]:
                conductance[index[here], index[here]] += 1.0 / ohms
                if there in index:
                    conductance[index[here], index[there]] -= 1.0 / ohms
    current = numpy.zeros(len(unknown) + 1)
    current[0] = 1.0
    try:
        voltage = numpy.linalg.solve(conductance, current)
    except numpy.linalg.LinAlgError as error:
        raise PathError(f"{what} leaves a node without a path to the devices") from error
    return float(voltage[0])


def wire_resistance(cells_spice, cell, net, terminals):
    """Resistance of the extracted wiring of net from its port to the given device terminals, all joined."""
    edges = wires(cells_spice, cell, [net])
    ground = set(terminals)
    if not ground:
        raise PathError(f"{cell}: no device terminal given on {net}")
    if net in ground:
        return 0.0
    if not reach(edges, {net}) & ground:
        raise PathError(f"{cell}: no wire of {net} reaches {', '.join(sorted(ground))}")
    return solve(edges, {net}, ground, f"{cell}: the wiring of {net}")


def stack_resistance(cells_spice, cell, stack):
    """Resistance of the stack net from the upper devices' terminals to the lower devices', each side joined.

    Two devices drawn on one active share their diffusion, so the stack net is a single node with
    no wire and 0 ohm.
    """
    nets = sorted(stack["stack_nets"])
    upper, lower = set(stack["upper_nodes"]), set(stack["lower_nodes"])
    if not upper or not lower:
        raise PathError(f"{cell}: no device terminal given on the stack net {' and '.join(nets)}")
    edges = wires(cells_spice, cell, nets)

    # Every terminal must meet the other side on wire, because a finger whose stack node is
    # left open would otherwise pass as joined.
    for side, other in ((upper, lower), (lower, upper)):
        for node in sorted(side):
            if not reach(edges, {node}) & other:
                raise PathError(f"{cell}: no wire of the stack net {' and '.join(nets)} joins {node} "
                                f"to {', '.join(sorted(other))}")
    return solve(edges, upper, lower, f"{cell}: the wiring of the stack net {' and '.join(nets)}")


def output_paths(cells_spice, cell, kind, supply, schematic=None):
    """Resistance of the output net and of the supply between the ports and the output devices of one type."""
    found = output_devices(cells_spice, cell, schematic)
    output = output_of(found)
    devices = [device for device in found.values() if device["model"] == kind and device["supply"] == supply]
    if not devices:
        raise PathError(f"{cell}: no {kind} between {output} and {supply} in {cells_spice}")
    output_nodes = set().union(*(device["output_nodes"] for device in devices))
    supply_nodes = set().union(*(device["supply_nodes"] for device in devices))
    stacks = sum(stack_resistance(cells_spice, cell, device) for device in devices if "stack_nets" in device)
    return (wire_resistance(cells_spice, cell, output, output_nodes)
            + wire_resistance(cells_spice, cell, supply, supply_nodes) + stacks)


# OUTPUT DEVICES

def subcircuit_ports(lines):
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return {word.upper() for word in words if "=" not in word and not word.endswith(":")}


def output_port(netlist, cell, ports):
    found = [net for net in OUTPUTS if net in ports]
    if not found:
        raise PathError(f"{netlist}: {cell} has no output port {' or '.join(OUTPUTS)}")
    if len(found) > 1:
        raise PathError(f"{netlist}: {cell} has the ports {' and '.join(found)}, so its output net is unclear")
    return found[0]


def output_of(devices):
    return next(iter(devices.values()))["output_net"]


def read_devices(netlist, lines):
    devices = []
    for line in lines:
        line = line.strip()
        match = DEVICE.match(line)
        if not match:
            # A device line that the pattern misses would drop fingers without a word.
            if line.startswith(("X", "x")) and "sg13_lv_" in line:
                raise PathError(f"{netlist}: cannot read the device line {line.split()[0]}")
            continue
        name, drain, gate, source, bulk, model, _ = match.groups()
        devices.append({"name": name, "model": model, "drain": drain, "gate": gate,
                        "source": source, "bulk": bulk})
    return devices


def channel_ends(device):
    return (device["drain"], device["source"]), (device["source"], device["drain"])


def role_names(cell, model, supply, gates, output):
    if model == "sg13_lv_nmos" and supply == "VSS" and len(gates) == 1:
        return {gates[0]: "mpd"}
    if model == "sg13_lv_nmos" and supply == "VDD" and len(gates) == 1:
        return {gates[0]: "mpu"}
    if model == "sg13_lv_pmos" and supply == "VDD" and len(gates) == 1:
        return {gates[0]: "mpp"}
    if model == "sg13_lv_pmos" and supply == "VDD" and sorted(gates) == ["A", "H"]:
        return {"H": "mpp", "A": "mppa"}
    if model == "sg13_lv_pmos" and supply == "VDD" and sorted(gates) == ["A", "B"]:
        return {"A": "mppa", "B": "mppb"}
    raise PathError(f"{cell}: cannot tell the role of the {model} on {', '.join(sorted(gates))} "
                    f"between {output} and {supply}")


def series_stack(cell, lines, devices, net, ports, output):
    """Two-high stack from the output net through net to its supply, net reached by nothing but the stack."""
    if net in ports:
        raise PathError(f"{cell}: a device channel joins {output} to the port {net}")
    for words in map(str.split, lines):
        if len(words) >= 3 and words[0][0] in "Rr":
            nets = {base_name(words[1]), base_name(words[2])}
            if net in nets and len(nets) > 1:
                raise PathError(f"{cell}: the resistor {words[0]} joins the stack net {net} "
                                f"to {', '.join(sorted(nets - {net}))}")

    upper, lower = [], []
    for device in devices:
        if net in (base_name(device["gate"]), base_name(device["bulk"])):
            raise PathError(f"{cell}: {net}, below a device on {output}, also reaches the gate or bulk of "
                            f"{device['name']}, so it is no stack net")
        ends = [(here, there) for here, there in channel_ends(device) if base_name(here) == net]
        if not ends:
            continue
        if len(ends) == 2:
            raise PathError(f"{cell}: {device['name']} has both ends of its channel on {net}")
        here, there = ends[0]
        far = base_name(there)
        if far == output:
            upper.append((device, there, here))
        elif far in SUPPLIES:
            lower.append((device, there, here))
        elif far in ports:
            raise PathError(f"{cell}: the stack net {net} reaches the port {far} through {device['name']}")
        else:
            raise PathError(f"{cell}: {device['name']} carries the stack net {net} on to {far}, "
                            f"and a stack of more than two devices has no role")
    if not lower:
        raise PathError(f"{cell}: the stack from {output} through {net} reaches no supply")

    # only an NMOS pull-down
    models = sorted({device["model"] for device, _, _ in upper + lower})
    supplies = sorted({base_name(terminal) for _, terminal, _ in lower})
    if models != ["sg13_lv_nmos"] or supplies != ["VSS"]:
        raise PathError(f"{cell}: the {' and '.join(models)} stack from {output} through {net} to "
                        f"{' and '.join(supplies)} has no role, since only an NMOS stack to VSS pulls "
                        f"{output} down")

    # one gate on each side
    upper_gates = sorted({base_name(device["gate"]) for device, _, _ in upper})
    lower_gates = sorted({base_name(device["gate"]) for device, _, _ in lower})
    if len(upper_gates) != 1 or len(lower_gates) != 1 or upper_gates == lower_gates:
        raise PathError(f"{cell}: the stack through {net} is on {', '.join(upper_gates)} at {output} and on "
                        f"{', '.join(lower_gates)} at VSS, but each side must be on one gate of its own")
    return {"model": models[0], "gates": (upper_gates[0], lower_gates[0]), "supply": "VSS",
            "output_net": output,
            "output_nodes": {terminal for _, terminal, _ in upper},
            "supply_nodes": {terminal for _, terminal, _ in lower},
            "stack_nets": {net},
            "upper_nodes": {node for _, _, node in upper},
            "lower_nodes": {node for _, _, node in lower}}


def read_output_devices(netlist, cell, output=None):
    """Terminals of every output device on the output net and on its supply, fingers joined, by role.

    The output net is Y for a gate and Q for a register, taken from the ports unless given. Every
    device with a channel end on it is an output device, and no other.

    A two-high NMOS stack from the output net to VSS is one device, its output terminals on the
    upper fingers and its VSS terminals on the lower ones. Its stack net's terminals are kept apart
    by side, upper and lower, so that the stack's own wiring can be solved between them.
    """
    lines = subcircuit(netlist, cell)
    ports = subcircuit_ports(lines)
    if output is None:
        output = output_port(netlist, cell, ports)
    elif output not in ports:
        raise PathError(f"{netlist}: {cell} has no port {output}")
    devices = read_devices(netlist, lines)

    # devices from the output net straight to a supply
    groups = {}
    stack_nets = set()
    for device in devices:
        model, gate = device["model"], base_name(device["gate"])
        for output_end, other in channel_ends(device):
            if base_name(output_end) != output:
                continue
            supply = base_name(other)
            if supply == output:
                raise PathError(f"{cell}: {device['name']} has both ends of its channel on {output}")
            if supply not in SUPPLIES:
                stack_nets.add(supply)
                continue
            group = groups.setdefault((model, gate), {"model": model, "gates": (gate,), "supply": supply,
                                                      "output_net": output,
                                                      "output_nodes": set(), "supply_nodes": set()})
            if group["supply"] != supply:
                raise PathError(f"{cell}: the {model} on {gate} has fingers from {output} to both VDD and VSS")
            group["output_nodes"].add(output_end)
            group["supply_nodes"].add(other)

    # stacks, split stack nets joined
    stacks = {}
    for net in sorted(stack_nets):
        stack = series_stack(cell, lines, devices, net, ports, output)
        group = stacks.setdefault(stack["gates"], stack)
        if group is not stack:
            for key in ("output_nodes", "supply_nodes", "stack_nets", "upper_nodes", "lower_nodes"):
                group[key] |= stack[key]
    if not groups and not stacks:
        raise PathError(f"{cell}: no output device between {output} and VDD or VSS in {netlist}")

    # roles
    kinds = {}
    for (model, gate), group in groups.items():
        kinds.setdefault((model, group["supply"]), []).append(gate)
    found = {}
    for (model, supply), gates in kinds.items():
        for gate, role in role_names(cell, model, supply, gates, output).items():
            found[role] = groups[(model, gate)]
    if len(stacks) > 1:
        orders = " and ".join("/".join(gates) for gates in sorted(stacks))
        raise PathError(f"{cell}: {output} has stacks on {orders}, and the role of a second stack is unclear")
    for gates, stack in stacks.items():
        if "mpd" in found:
            raise PathError(f"{cell}: {output} is pulled down by the stack on {'/'.join(gates)} and by the NMOS "
                            f"on {found['mpd']['gates'][0]} straight to VSS, so the role of either is unclear")
        found["mpd"] = stack
    return {role: found[role] for role in ROLES if role in found}


# SCHEMATIC

def library_schematic(cell):
    """The schematic of a library cell, or None for a cell that the library does not list."""
    try:
        library = tomllib.loads(LIBRARY.read_text())["library"]
        listed, template = library["cells"], library["schematic"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PathError(f"cannot read the cell list {LIBRARY}: {error}") from error
    if cell not in listed:
        return None
    return ROOT / template.format(cell=cell)


def shape(devices):
    return {role: (device["model"], device["gates"], device["supply"], sorted(device.get("stack_nets", ())))
            for role, device in devices.items()}


def describe(role, model, gates, supply, stack_nets):
    through = f" through {' and '.join(stack_nets)}" if stack_nets else ""
    return f"{role} ({model} on {'/'.join(gates)}{through} to {supply})"


def compare(found, expected, cell, schematic):
    """Refuse extracted output devices that differ from the schematic's in role, gate, supply or stack net."""
    found, expected = shape(found), shape(expected)
    if found == expected:
        return
    missing = [describe(role, *expected[role]) for role in expected if found.get(role) != expected[role]]
    extra = [describe(role, *found[role]) for role in found if expected.get(role) != found[role]]
    raise PathError(f"{cell}: the extracted output devices differ from {schematic}, which has "
                    f"{', '.join(missing) or 'nothing more'} where the extraction has "
                    f"{', '.join(extra) or 'nothing'}")


def output_devices(netlist, cell, schematic=None):
    """Output devices of the extracted cell, checked against its schematic.

    Without a schematic given, a cell of the library is checked against its own, so that a NAND2
    whose stack net went missing in the layout cannot pass as an inverter. Other cells go unchecked.
    The schematic is read on the extraction's output net, which it must have as a port.
    """
    found = read_output_devices(netlist, cell)
    if schematic is None:
        schematic = library_schematic(cell)
    if schematic is not None:
        if not Path(schematic).is_file():
            raise PathError(f"{schematic} is missing, so the output devices of {cell} cannot be checked")
        compare(found, read_output_devices(schematic, cell, output_of(found)), cell, schematic)
    return found


# PATHS

def device_paths(netlist, cell, schematic=None):
    """Output path and supply path of every output device, in ohm.

    The supply path of a stack runs from the upper devices through the stack net's wiring and the
    lower devices' supply wiring, and that stack wiring is also given alone.
    """
    devices = output_devices(netlist, cell, schematic)
    output = output_of(devices)

    # A netlist with capacitance only has its terminals on the ports and would give 0 ohm.
    resistors = [words for words in map(str.split, subcircuit(netlist, cell))
                 if len(words) >= 4 and words[0][0] in "Rr"]
    for net in sorted({output, *(device["supply"] for device in devices.values())}):
        piece = net_piece(net)
        if not any(piece.match(words[1]) and piece.match(words[2]) for words in resistors):
            raise PathError(f"{netlist}: {cell} has no wire resistance on {net}; it needs an RC extraction")

    paths = {}
    for role, device in devices.items():
        path = {
            "output_net": output,
            "supply_net": device["supply"],
            "y": wire_resistance(netlist, cell, output, device["output_nodes"]),
            "supply": wire_resistance(netlist, cell, device["supply"], device["supply_nodes"]),
        }
        if "stack_nets" in device:
            path["stack_net"] = " and ".join(sorted(device["stack_nets"]))
            path["stack"] = stack_resistance(netlist, cell, device)
            path["supply"] += path["stack"]
        paths[role] = path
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


def miss(role, path, kind):
    net = path["output_net"] if kind == "y" else path["supply_net"]
    text = f"{net} path of {role} is {path[kind]:.3g} ohm, over {LIMITS[kind]:g}"
    if kind == "supply" and "stack" in path:
        text += f" ({path['stack']:.3g} ohm of it on the stack net {path['stack_net']})"
    return text


def check_paths(paths, kinds=tuple(LIMITS)):
    worst = worst_paths(paths, kinds)
    misses = [miss(role, path, kind)
              for kind in kinds for role, path in paths.items() if not path[kind] <= LIMITS[kind]]
    if misses:
        raise PathMiss("; ".join(misses))
    return worst


def figures(cell, paths):
    values = {}
    for role, path in paths.items():
        output = path["output_net"].lower()
        values[f"{cell}_{role}_{output}_ohm"] = path["y"]
        values[f"{cell}_{role}_supply_ohm"] = path["supply"]
        if "stack" in path:
            values[f"{cell}_{role}_stack_ohm"] = path["stack"]
    for kind, (role, ohms) in worst_paths(paths).items():
        name = paths[role]["output_net"].lower() if kind == "y" else kind
        values[f"{cell}_{name}_worst_ohm"] = ohms
    return values


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist, as written by signoff extract")
    parser.add_argument("cell")
    parser.add_argument("--schematic", help="schematic to check the output devices against, "
                                            "by default the library's own for a library cell")
    args = parser.parse_args(argv)

    try:
        paths = device_paths(args.netlist, args.cell, args.schematic)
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
