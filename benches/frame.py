import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sfkit

BAND_LAYERS = ("Metal2", "Metal3")
PIN_LAYER = "Metal3"
BANDS = ("VDD", "VSS")


class BenchError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {what} {path}: {error}") from error


# CELL LEF

def number(token, path):
    try:
        return float(token)
    except ValueError as error:
        raise BenchError(f"{path}: expected a number, found {token!r}") from error


def read_cell_lef(path, cell):
    if not os.path.isfile(path):
        raise BenchError(f"LEF {path} is missing")
    tokens = sfkit.lef_tokens(read_text(path, "LEF"))

    size = None
    pins = {}
    index = 0
    inside = False
    pin = None
    layer = None
    while index < len(tokens):
        token = tokens[index]
        if not inside:
            if token == "MACRO" and index + 1 < len(tokens) and tokens[index + 1] == cell:
                inside = True
                index += 2
                continue
        elif token == "END" and index + 1 < len(tokens) and tokens[index + 1] == cell and pin is None:
            break
        elif pin is None:
            if token == "SIZE" and index + 3 < len(tokens) and tokens[index + 2] == "BY":
                size = (number(tokens[index + 1], path), number(tokens[index + 3], path))
                index += 4
                continue
            if token == "PIN" and index + 1 < len(tokens):
                pin = tokens[index + 1]
                pins.setdefault(pin, [])
                layer = None
                index += 2
                continue
        else:
            if token == "END" and index + 1 < len(tokens) and tokens[index + 1] == pin:
                pin = None
                index += 2
                continue
            if token == "LAYER" and index + 1 < len(tokens):
                layer = tokens[index + 1]
                index += 2
                continue
            if token == "RECT" and layer == PIN_LAYER:
                fields = tokens[index + 1:index + 7]
                if fields[:1] == ["MASK"]:
                    fields = fields[2:]
                if len(fields) < 4:
                    raise BenchError(f"{path}: truncated RECT in pin {pin}")
                x1, y1, x2, y2 = (number(field, path) for field in fields[:4])
                pins[pin].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        index += 1

    if not inside:
        raise BenchError(f"{path}: no MACRO {cell}")
    if size is None:
        raise BenchError(f"{path}: MACRO {cell} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise BenchError(f"{path}: MACRO {cell} has an empty SIZE")
    return size, pins


def band_range(pins, name, path):
    rects = pins.get(name, [])
    if not rects:
        raise BenchError(f"{path}: no {PIN_LAYER} RECT for pin {name}")
    if len(rects) > 1:
        raise BenchError(f"{path}: pin {name} has {len(rects)} {PIN_LAYER} RECTs, expected one")
    _, bottom, _, top = rects[0]
    if top <= bottom:
        raise BenchError(f"{path}: pin {name} RECT has no height")
    return bottom, top


# CELL GDS

def read_layout(path, cell):
    if not os.path.isfile(path):
        raise BenchError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BenchError(f"cannot read GDS {path}: {error}") from error

    tops = layout.top_cells()
    named = [top for top in tops if top.name == cell]
    if not named:
        found = ", ".join(sorted(top.name for top in tops)) or "none"
        raise BenchError(f"{path}: no top cell {cell} (top cells: {found})")
    return layout, named[0]


def layer_region(layout, top, layer_name):
    index = layout.find_layer(db.LayerInfo(*sfkit.layer(layer_name)))
    region = db.Region()
    if index is not None:
        region = db.Region(top.begin_shapes_rec(index))
    return region


# BAND RESISTANCE

def cross_section(edges, x):
    # Merged edges keep the metal on their right, so edges running in +x are
    # top boundaries and edges running in -x are bottom boundaries.
    height = 0.0
    for edge in edges:
        left, right = sorted((edge.p1.x, edge.p2.x))
        if left == right or x < left or x > right:
            continue
        y = edge.p1.y + (edge.p2.y - edge.p1.y) * (x - edge.p1.x) / (edge.p2.x - edge.p1.x)
        height += y if edge.p2.x > edge.p1.x else -y
    return height


def span_heights(edges, left, right):
    # Heights at both ends of one span, from the edges that cross the whole span.
    crossing = [
        edge for edge in edges
        if min(edge.p1.x, edge.p2.x) <= left and max(edge.p1.x, edge.p2.x) >= right
    ]
    return cross_section(crossing, left), cross_section(crossing, right)


def band_resistance(region, width, bottom, top, rho, dbu, label="band"):
    width_dbu = round(width / dbu)
    clip = db.Box(0, round(bottom / dbu), width_dbu, round(top / dbu))

    metal = (region & db.Region(clip)).merged(True, 0)
    if metal.is_empty():
        raise BenchError(f"{label}: no metal in the band")

    # Keep only pieces running from x = 0 to the full width. A piece that is
    # cut off carries no end-to-end current, and kissing corners count as open.
    spanning = db.Region()
    for polygon in metal.each():
        box = polygon.bbox()
        if box.left <= 0 and box.right >= width_dbu:
            spanning.insert(polygon)
    if spanning.is_empty():
        raise BenchError(f"{label}: band is open, no piece of metal runs from x = 0 to {width:g} um")

    edges = list(spanning.edges().each())
    stops = sorted({0, width_dbu} | {point.x for edge in edges for point in (edge.p1, edge.p2)})
    stops = [x for x in stops if 0 <= x <= width_dbu]

    squares = 0.0
    for left, right in zip(stops, stops[1:]):
        start, end = span_heights(edges, left, right)
        if start <= 0 or end <= 0:
            raise BenchError(f"{label}: band is open between x = {left * dbu:g} and {right * dbu:g} um")
        length = right - left
        if math.isclose(start, end, rel_tol=1e-12):
            squares += length / start
        else:
            squares += length * math.log(end / start) / (end - start)
    return rho * squares


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


# FIGURES

def short_name(cell):
    return cell[3:] if cell.startswith("sf_") else cell


def cell_figures(cell, gds_dir, lef_dir):
    lef_path = os.path.join(lef_dir, f"{cell}.lef")
    gds_path = os.path.join(gds_dir, f"{cell}.gds")
    (width, _), pins = read_cell_lef(lef_path, cell)
    layout, top = read_layout(gds_path, cell)

    layers = {}
    for layer_name in BAND_LAYERS:
        layers[layer_name] = (layer_region(layout, top, layer_name), sfkit.sheet_resistance(layer_name))

    figures = {}
    for band in BANDS:
        try:
            bottom, top_edge = band_range(pins, band, lef_path)
            per_layer = {}
            for layer_name, (region, rho) in layers.items():
                per_layer[layer_name] = band_resistance(region, width, bottom, top_edge, rho, layout.dbu, layer_name)
            # Via2 stitching is taken as ideal, so the two layers are in parallel.
            figures[band] = (parallel(per_layer.values()), per_layer)
        except BenchError as error:
            figures[band] = error
    return figures


def netlist_cells(path):
    """Cells of an extracted netlist, each of which must bring both supply ports."""
    cells = []
    for line in read_text(path, "netlist").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}: .subckt without a name")
            missing = [band for band in BANDS if band not in words[2:]]
            if missing:
                raise BenchError(f"{path}: {words[1]} has no port {' '.join(missing)}")
            cells.append(words[1])
    if not cells:
        raise BenchError(f"{path}: no .subckt")
    return cells


def default_netlist():
    """Under signoff, the netlist of the cells that the bench holds."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return os.environ["SIGNOFF_NETLIST"]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--netlist", default=default_netlist())
    options = parser.parse_args(argv)

    # Under signoff the extracted netlist names the cells, so the figures are theirs.
    try:
        sfkit.root()  # refuse a missing kit before the first cell
        if options.cells:
            cells = options.cells
        elif options.netlist:
            cells = netlist_cells(options.netlist)
        else:
            cells = ["sf_tap", "sf_fill"]
    except (BenchError, sfkit.KitError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1

    failed = False
    for cell in cells:
        try:
            figures = cell_figures(cell, options.gds_dir, options.lef_dir)
        except (BenchError, sfkit.KitError) as error:
            print(f"frame: {cell}: {error}", file=sys.stderr)
            failed = True
            continue

        for band in BANDS:
            result = figures[band]
            if isinstance(result, BenchError):
                print(f"frame: {cell} {band}: {result}", file=sys.stderr)
                failed = True
                continue
            total, per_layer = result
            detail = ", ".join(f"{name} {value:.4f} ohm" for name, value in per_layer.items())
            print(f"* {cell} {band}: {detail}")
            print(f"{short_name(cell)}_{band.lower()}_band_ohm = {total:.4f}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
