import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
import sfkit

CELL = "sf_inv_4"
CELL_GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
OUT = ROOT / "build" / "edge"

WIDTH = 80.0
CORE_EDGE = 22.68
NEAR = 3.0  # band either side of the core edge
NWELL_TOP = 21.30
CONTROL_TOP = 22.08
CONTROL_RULE = "NW.b"
SUBSTRATE_MARGIN = 1.0  # frame past both row ends

ROW_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_nand2_1", "sg13g2_fill_2")
ROTATED_ROWS = 21  # 21 rows of 3.78 um fit in 80 um


class EdgeError(Exception):
    pass


# KIT FILES

def kit_paths():
    return {
        "gds": sfkit.path("stdcell_gds"),
        "lef": sfkit.path("stdcell_lef"),
        "drc": sfkit.path("drc"),
    }


# ASSEMBLY

def load(paths, names):
    if not CELL_GDS.exists():
        raise EdgeError(f"{CELL_GDS} is missing, run `make gds` first")
    layout = db.Layout()
    layout.read(str(CELL_GDS))
    if not layout.has_cell(CELL):
        raise EdgeError(f"{CELL_GDS} holds no cell {CELL}")

    kit = db.Layout()
    kit.read(str(paths["gds"]))
    if abs(kit.dbu - layout.dbu) > 1e-12:
        raise EdgeError(f"database units differ: {layout.dbu} against kit {kit.dbu}")
    for name in names:
        if not kit.has_cell(name):
            raise EdgeError(f"kit library has no cell {name}")
        layout.create_cell(name).copy_tree(kit.cell(name))
    return layout


def boundaries(layout, paths, names):
    boundary = layout.layer(*sfkit.layer("prBoundary", "boundary"))
    lef = sfkit.lef_sizes(paths["lef"], names)
    sizes = {}
    for name in names:
        box = layout.cell(name).bbox_per_layer(boundary)
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise EdgeError(f"{name}: no prBoundary with its corner on the origin")
        size = (box.width(), box.height())
        expected = tuple(round(value / layout.dbu) for value in lef[name])
        if size != expected:
            raise EdgeError(f"{name}: prBoundary {box} disagrees with LEF SIZE {lef[name]}")
        sizes[name] = size
    heights = {size[1] for size in sizes.values()}
    if len(heights) != 1:
        raise EdgeError(f"kit cells differ in row height: {sorted(heights)}")
    return sizes, heights.pop(), boundary


def row(top, layout, sizes, origin, length, first=0):
    x = 0
    index = first
    while x < length:
        name = ROW_CELLS[index % len(ROW_CELLS)]
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), origin * db.Trans(x, 0)))
        x += sizes[name][0]
        index += 1
    return x


def upright(layout, sizes, height, name, cell):
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(layout.cell(cell).cell_index(), db.Trans()))

    # The row is mirrored about x so its VDD rail and NWell face our core edge.
    edge = round(CORE_EDGE / layout.dbu)
    origin = db.Trans(db.Trans.M0, 0, edge + height)
    end = row(top, layout, sizes, origin, round(WIDTH / layout.dbu))
    return top, f"one mirrored row, x 0 to {end * layout.dbu:.2f} um"


def rotated(layout, sizes, height, name):
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(layout.cell(CELL).cell_index(), db.Trans()))

    # alternate rows share rails
    edge = round(CORE_EDGE / layout.dbu)
    length = sum(sizes[cell][0] for cell in ROW_CELLS)
    turn = db.Trans(ROTATED_ROWS * height, edge) * db.Trans(db.Trans.R90)
    for index in range(ROTATED_ROWS):
        if index % 2:
            stack = db.Trans(db.Trans.M0, 0, (index + 1) * height)
        else:
            stack = db.Trans(0, index * height)
        row(top, layout, sizes, turn * stack, length, first=index)
    return top, f"{ROTATED_ROWS} rows turned by 90 degrees, each {length * layout.dbu:.2f} um long"


def control_cell(layout, nwell):
    cell = layout.create_cell(f"{CELL}_control")
    cell.copy_tree(layout.cell(CELL))
    cell.flatten(-1, True)

    shapes = cell.shapes(nwell)
    merged = db.Region(shapes).merged()
    top_y = round(NWELL_TOP / layout.dbu)
    raised = db.Region()
    for polygon in merged.each():
        if polygon.bbox().top != top_y:
            continue
        for edge in polygon.each_edge():
            if edge.y1 == top_y and edge.y2 == top_y:
                left, right = sorted((edge.x1, edge.x2))
                raised.insert(db.Box(left, top_y, right, round(CONTROL_TOP / layout.dbu)))
    if raised.is_empty():
        raise EdgeError(f"{CELL} has no NWell shape whose top is at {NWELL_TOP} um")

    shapes.clear()
    shapes.insert((merged + raised).merged())
    return cell.name


def frame(layout, top, boundary):
    # The kit deck traces NWell nets through the substrate, and the layout extent bounds that
    # substrate. A row whose NWell spans the whole extent cuts it in two and turns NW.b into the
    # different-net NW.b1, so a prBoundary frame wider than the row keeps it whole as on a die.
    margin = round(SUBSTRATE_MARGIN / layout.dbu)
    top.shapes(boundary).insert(top.bbox().enlarged(margin, 0))


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)


# DRC

def run_drc(script, top):
    gds = OUT / f"{top}.gds"
    run_dir = OUT / top
    if run_dir.exists():
        shutil.rmtree(run_dir)
    command = [
        sys.executable, str(script), f"--path={gds}", f"--topcell={top}",
        f"--run_dir={run_dir}", "--no_density", "--mp=2",
    ]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (OUT / f"{top}.log").write_text(output)

    # run_drc.py exits 1 for violations as well as for errors, and it only logs a rule table whose
    # KLayout run crashed, so the log is searched for both cases.
    problems = []
    if result.returncode not in (0, 1):
        problems.append(f"run_drc.py exited with {result.returncode}")
    if result.returncode == 1 and "Violations were detected" not in output:
        problems.append("run_drc.py exited with 1 without reporting violations")
    for pattern in ("generated an exception", "Traceback", "did not generate any result"):
        if pattern in output:
            problems.append(f"log contains '{pattern}'")
    report = run_dir / f"{top}_{top}_full.lyrdb"
    if not report.exists():
        problems.append(f"no merged results file {report.relative_to(ROOT)}")
    return {"report": report, "seconds": seconds, "problems": problems}


# RESULTS

def geometry(text):
    kind, _, body = text.partition(":")
    body = body.strip()
    parsers = {
        "polygon": db.DPolygon, "box": db.DBox, "edge": db.DEdge,
        "edge-pair": db.DEdgePair, "path": db.DPath, "text": db.DText,
    }
    if kind not in parsers:
        return None
    shape = parsers[kind].from_s(body)
    box = shape.bbox() if kind != "text" else db.DBox(shape.position(), shape.position())
    if box.empty():
        raise EdgeError(f"value '{text[:80]}' did not parse")
    return box


def cell_transforms(root):
    references = {}
    cells = root.find("cells")
    for cell in cells.iter("cell") if cells is not None else ():
        name = cell.findtext("name", "")
        variant = cell.findtext("variant", "")
        key = f"{name}:{variant}" if variant else name
        references[key] = [
            (reference.findtext("parent", ""), db.DCplxTrans.from_s(reference.findtext("trans", "")))
            for reference in cell.iter("ref")
        ]

    memo = {}

    def resolve(key, depth=0):
        if depth > 64:
            raise EdgeError(f"results cell {key} has cyclic references")
        if key not in memo:
            if not references.get(key):
                memo[key] = [db.DCplxTrans()]
            else:
                memo[key] = [
                    parent_trans * trans
                    for parent, trans in references[key]
                    for parent_trans in resolve(parent, depth + 1)
                ]
        return memo[key]

    return resolve


def markers(report):
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise EdgeError(f"{report}: {error}")
    if root.tag != "report-database":
        raise EdgeError(f"{report}: not a KLayout results database")
    items = root.find("items")
    if items is None:
        raise EdgeError(f"{report}: no items section")

    resolve = cell_transforms(root)
    found = []
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        cell = item.findtext("cell", "")
        boxes = [box for box in (geometry(value.text or "") for value in item.iter("value")) if box]
        if not boxes:
            found.append({"rule": rule, "box": None})
            continue
        local = db.DBox()
        for box in boxes:
            local += box
        for trans in resolve(cell):
            found.append({"rule": rule, "box": local.transformed(trans)})
    return found


def near_edge(marker):
    # A marker without a location cannot be cleared, so it counts as near the edge.
    box = marker["box"]
    if box is None:
        return True
    return box.top >= CORE_EDGE - NEAR and box.bottom <= CORE_EDGE + NEAR


def describe(marker):
    box = marker["box"]
    where = "no location" if box is None else f"x {box.left:.3f}..{box.right:.3f} y {box.bottom:.3f}..{box.top:.3f}"
    return f"{marker['rule']:<14} {where}"


def summary(found):
    rules = {}
    for marker in found:
        rules.setdefault(marker["rule"], []).append(marker)
    lines = []
    for rule, group in sorted(rules.items()):
        placed = [marker["box"] for marker in group if marker["box"] is not None]
        extent = db.DBox()
        for box in placed:
            extent += box
        span = f"y {extent.bottom:.2f}..{extent.top:.2f}" if placed else "no location"
        lines.append(f"    {rule:<14} {len(group):>5}  {span}")
    return lines


# MAIN

def main():
    paths = kit_paths()
    OUT.mkdir(parents=True, exist_ok=True)

    layout = load(paths, ROW_CELLS)
    sizes, height, boundary = boundaries(layout, paths, ROW_CELLS)
    nwell = layout.layer(*sfkit.layer("NWell"))

    assemblies = {}
    top, note = upright(layout, sizes, height, "edge_upright", CELL)
    assemblies[top.name] = (top, note)
    top, note = rotated(layout, sizes, height, "edge_rotated")
    assemblies[top.name] = (top, note)
    control = control_cell(layout, nwell)
    top, note = upright(layout, sizes, height, "edge_upright_control", control)
    assemblies[top.name] = (top, note + f", our NWell top at {CONTROL_TOP} um")

    for name, (top, note) in assemblies.items():
        frame(layout, top, boundary)
        write(layout, top, OUT / f"{name}.gds")
        print(f"{name}: {note}")

    with ThreadPoolExecutor(max_workers=len(assemblies)) as pool:
        runs = dict(zip(assemblies, pool.map(lambda name: run_drc(paths["drc"], name), assemblies)))

    # CHECK RESULTS
    rows = []
    failed = False
    for name, run in runs.items():
        control_case = name.endswith("_control")
        found = []
        problems = list(run["problems"])
        if not problems:
            try:
                found = markers(run["report"])
            except EdgeError as error:
                problems.append(str(error))
        near = [marker for marker in found if near_edge(marker)]
        far = [marker for marker in found if not near_edge(marker)]

        if problems:
            verdict = "ERROR"
        elif control_case:
            caught = [marker for marker in near if marker["rule"] == CONTROL_RULE]
            verdict = "caught" if caught else "MISSED"
        else:
            verdict = "clean" if not near else "FAIL"
        failed |= verdict not in ("clean", "caught")
        rows.append((name, run["seconds"], len(found), len(near), verdict))

        print(f"\n{name} ({run['report'].relative_to(ROOT)})")
        for problem in problems:
            print(f"  run problem: {problem}")
        if near and control_case:
            print(f"  markers within {NEAR} um of the core edge (rule, count, extent):")
            print("\n".join(summary(near)))
        elif near:
            print(f"  markers within {NEAR} um of the core edge:")
            for marker in near:
                print(f"    {describe(marker)}")
        if far:
            print("  markers away from the core edge (rule, count, extent):")
            print("\n".join(summary(far)))
        elif not problems:
            print("  markers away from the core edge: none")

    print()
    print(f"{'assembly':<22} {'DRC s':>7} {'markers':>8} {'near edge':>10}  result")
    for name, seconds, total, near, verdict in rows:
        print(f"{name:<22} {seconds:>7.1f} {total:>8} {near:>10}  {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EdgeError, sfkit.KitError) as error:
        print(f"core_edge: {error}", file=sys.stderr)
        sys.exit(1)
