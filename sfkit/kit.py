import math
import os
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NAME = "ihp-sg13g2"

FILES = {
    "layers": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "stdcell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "stdcell_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "stdcell_spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "io_lef": "libs.ref/sg13g2_io/lef/sg13g2_io.lef",
    "drc": "libs.tech/klayout/tech/drc/run_drc.py",
    "models_lv": "libs.tech/ngspice/models/cornerMOSlv.lib",
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "magic_extract": "libs.tech/magic/ihp-sg13g2-extract.tech",
}

ENTRIES = ("properties", "group-members")  # at any depth


class KitError(Exception):
    pass


# KIT FILES

def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError(f"PDK_ROOT is not set, so kit {NAME} cannot be found")
    return Path(value)


def root():
    folder = pdk_root() / NAME
    if not folder.is_dir():
        raise KitError(f"kit folder {folder} does not exist")
    return folder


def path(name):
    if name not in FILES:
        raise KitError(f"unknown kit file {name!r} (known names are {', '.join(FILES)})")
    file = root() / FILES[name]
    if not file.is_file():
        raise KitError(f"kit file {file} ({name}) does not exist")
    return file


# layers() and the LEF readers take an argument called path, which hides path() inside them.
kit_file = path


def read_text(file, what):
    try:
        return Path(file).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {file}: {error}") from error


# LAYER TABLE

def layer_datatype(source, name, origin):
    # KLayout sources read "[name] [layer/datatype][@view] [transformation]".
    head = source.split("@")[0]
    token = next((word for word in re.split(r"[\s()]+", head) if "/" in word), None)
    if token is None:
        return None
    layer, _, datatype = token.partition("/")
    if "*" in layer or "*" in datatype:
        return None  # group headers such as */*@* draw nothing

    numbers = []
    for text in (layer, datatype):
        text = text.strip()
        if not re.fullmatch(r"[+-]?[0-9]+", text) or not 0 <= int(text) <= 32767:
            raise KitError(f'garbled layer file {origin}: {name} has source "{source}"')
        numbers.append(int(text))
    return tuple(numbers)


def layers(path=None):
    file = Path(path) if path is not None else kit_file("layers")
    text = read_text(file, "layer file")
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise KitError(f"garbled layer file {file}: {error}") from error

    entries = [element for element in tree.iter() if element.tag in ENTRIES]
    if not entries:
        raise KitError(f"garbled layer file {file}: no layer properties found")

    numbers = {}
    for entry in entries:
        # Only the entry's own name and source count, and the last of each wins.
        fields = {child.tag: (child.text or "").strip() for child in entry if child.tag in ("name", "source")}
        name = fields.get("name", "")
        if not name:
            continue
        pair = layer_datatype(fields.get("source", ""), name, file)
        if pair is None:
            continue
        if numbers.get(name, pair) != pair:
            previous = numbers[name]
            raise KitError(
                f"garbled layer file {file}: {name} is given as both "
                f"{previous[0]}/{previous[1]} and {pair[0]}/{pair[1]}"
            )
        numbers[name] = pair

    if not numbers:
        raise KitError(f"garbled layer file {file}: no layer has both a name and a source")
    return numbers


def layer(name, purpose="drawing"):
    table = layers()
    key = f"{name}.{purpose}"
    if key not in table:
        raise KitError(f"layer {key} is not in the kit's layer file {kit_file('layers')}")
    return table[key]


# LEF

def lef_tokens(text):
    # Split ';' off its neighbour, since "RECT 0 1 2 3;" is legal LEF.
    return re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()


def layer_value(layer, keys, path=None):
    file = Path(path) if path is not None else kit_file("tech_lef")
    tokens = lef_tokens(read_text(file, "technology LEF"))
    name = " ".join(keys)

    for start in range(len(tokens) - 1):
        if tokens[start:start + 2] != ["LAYER", layer]:
            continue
        end = start + 2
        while end < len(tokens) - 1 and tokens[end:end + 2] != ["END", layer]:
            if tokens[end:end + len(keys)] == list(keys):
                try:
                    value = float(tokens[end + len(keys)])
                except (IndexError, ValueError) as error:
                    raise KitError(f"bad {name} for {layer} in {file}") from error
                if not math.isfinite(value) or value <= 0:
                    raise KitError(f"bad {name} {value} for {layer} in {file}")
                return value
            end += 1
        break
    raise KitError(f"no {name} for {layer} in {file}")


def sheet_resistance(layer, path=None):
    return layer_value(layer, ("RESISTANCE", "RPERSQ"), path)


def wire_capacitance(layer, path=None):
    # LEF units: pF per um2 of area and pF per um of each edge
    area = layer_value(layer, ("CAPACITANCE", "CPERSQDIST"), path)
    edge = layer_value(layer, ("EDGECAPACITANCE",), path)
    return area, edge


def lef_sizes(path, names):
    wanted = set(names)
    tokens = lef_tokens(read_text(path, "LEF"))
    sizes = {}
    macro = None
    for index, token in enumerate(tokens):
        following = tokens[index + 1:index + 4]
        if token == "MACRO" and following:
            macro = following[0]
        elif token == "END" and following[:1] == [macro]:
            macro = None
        elif token == "SIZE" and macro in wanted and len(following) == 3 and following[1] == "BY":
            try:
                sizes[macro] = (float(following[0]), float(following[2]))
            except ValueError as error:
                raise KitError(f"{path}: MACRO {macro} has a garbled SIZE") from error

    missing = sorted(wanted.difference(sizes))
    if missing:
        raise KitError(f"{path}: no MACRO with a SIZE for {', '.join(missing)}")
    return sizes


def lef_antennas(path, name):
    """Antenna areas of each pin of one macro, in um2: {pin: {"gate": area or None, "diff": ...}}."""
    tokens = lef_tokens(read_text(path, "LEF"))
    pins = {}
    found = False
    macro = pin = None
    for index, token in enumerate(tokens):
        following = tokens[index + 1:index + 5]
        if token == "MACRO" and following:
            macro = following[0]
            found = found or macro == name
        elif macro != name:
            continue
        elif token == "PIN" and following:
            pin = following[0]
            pins[pin] = {"gate": None, "diff": None}
        elif token == "END" and following[:1] == [pin]:
            pin = None
        elif token == "END" and following[:1] == [macro]:
            macro = None
        elif token in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin:
            try:
                value = float(following[0])
            except (IndexError, ValueError):
                value = math.nan
            ended = following[1:2] == [";"] or (following[1:2] == ["LAYER"] and following[3:4] == [";"])
            if not ended or not math.isfinite(value) or value <= 0:
                raise KitError(f"{path}: {name} pin {pin} has a garbled {token}")
            pins[pin]["gate" if token == "ANTENNAGATEAREA" else "diff"] = value
    if not found:
        raise KitError(f"{path}: no MACRO {name}")
    return pins


# NGSPICE

def ngspice_env(base=None):
    environment = dict(os.environ if base is None else base)
    environment.update(PDK=NAME, PDK_ROOT=str(root().parent), OMP_NUM_THREADS="1")
    return environment


def copy_spiceinit(folder):
    target = Path(folder) / ".spiceinit"
    shutil.copyfile(kit_file("spiceinit"), target)
    return target
