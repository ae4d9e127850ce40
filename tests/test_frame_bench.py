import importlib.util
import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import sfkit

BENCH = ROOT / "benches" / "frame.py"
LIMITS = ROOT / "signoff" / "sfcells.limits.toml"

loader = importlib.util.spec_from_file_location("frame_bench", BENCH)
frame = importlib.util.module_from_spec(loader)
loader.loader.exec_module(frame)

WIDTH = 80.0
HEIGHT = 22.68
VSS = (1.20, 4.20)
VDD = (18.48, 21.48)
LAYERS = ("Metal2", "Metal3")
HAND_RPERSQ = 0.103  # Metal2 and Metal3 in sg13g2_tech.lef
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d{4})$")


# FIXTURES

@pytest.fixture
def kit():
    try:
        return sfkit.root()
    except sfkit.KitError as error:
        pytest.fail(f"the frame bench tests need the kit: {error}")


@pytest.fixture
def work(tmp_path, kit):
    (tmp_path / "gds").mkdir()
    (tmp_path / "lef").mkdir()
    return tmp_path


# CELL BUILDERS

def band(span, x1=0.0, x2=WIDTH, layers=LAYERS):
    return [(layer, (x1, span[0], x2, span[1])) for layer in layers]


def plain_bands():
    return band(VDD) + band(VSS)


def write_gds(path, cell, shapes, child_shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def draw(target, items):
        for layer, (x1, y1, x2, y2) in items:
            index = layout.layer(*sfkit.layer(layer))
            target.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    draw(top, shapes)
    if child_shapes:
        child = layout.create_cell(f"{cell}_bands")
        draw(child, child_shapes)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))


def write_lef(path, cell, pins=None, size=True):
    pins = {"VDD": VDD, "VSS": VSS} if pins is None else pins
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "SITE sf_io_site",
        "  CLASS CORE ;",
        "  SIZE 0.480 BY 3.780 ;",
        "END sf_io_site",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
    ]
    if size:
        lines.append(f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;")
    for name, (bottom, top) in pins.items():
        use = "POWER" if name == "VDD" else "GROUND"
        lines += [
            f"  PIN {name}",
            "    DIRECTION INOUT ;",
            f"    USE {use} ;",
            "    PORT",
            "      LAYER Metal3 ;",
            f"        RECT 0.000 {bottom:.3f} {WIDTH:.3f} {top:.3f} ;",
            "    END",
            f"  END {name}",
        ]
    lines += [
        "  OBS",
        "    LAYER Metal3 ;",
        f"      RECT 0.000 0.000 {WIDTH:.3f} {HEIGHT:.3f} ;",
        "  END",
        f"END {cell}",
        "END LIBRARY",
    ]
    path.write_text("\n".join(lines) + "\n")


def make_cell(work, cell, shapes, child_shapes=(), pins=None, size=True):
    write_gds(work / "gds" / f"{cell}.gds", cell, shapes, child_shapes)
    write_lef(work / "lef" / f"{cell}.lef", cell, pins, size)


def run_bench(work, cells=("sf_tap",), env=None):
    command = [
        sys.executable, str(BENCH),
        "--gds-dir", str(work / "gds"),
        "--lef-dir", str(work / "lef"),
        "--cells", *cells,
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)

    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("*"):
            continue
        match = FIGURE.match(line)
        assert match, f"unexpected stdout line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def layer_resistances(work, cell, span):
    (width, _), pins = frame.read_cell_lef(str(work / "lef" / f"{cell}.lef"), cell)
    layout, top = frame.read_layout(str(work / "gds" / f"{cell}.gds"), cell)
    values = {}
    for layer in LAYERS:
        region = frame.layer_region(layout, top, layer)
        rho = sfkit.sheet_resistance(layer)
        values[layer] = frame.band_resistance(region, width, span[0], span[1], rho, layout.dbu)
    return values


def assert_failed(result, figures, missing):
    assert result.returncode != 0
    assert result.stderr.strip()
    for name in missing:
        assert name not in figures


# PLAIN BAND

def test_plain_band_each_layer(work):
    make_cell(work, "sf_tap", plain_bands())
    hand = HAND_RPERSQ * WIDTH / 3.0
    for span in (VDD, VSS):
        for value in layer_resistances(work, "sf_tap", span).values():
            assert value == pytest.approx(hand, rel=0.05)


def test_plain_band_figures(work):
    make_cell(work, "sf_tap", plain_bands())
    make_cell(work, "sf_fill", plain_bands())
    result, figures = run_bench(work, ("sf_tap", "sf_fill"))

    assert result.returncode == 0, result.stderr
    assert set(figures) == {"tap_vdd_band_ohm", "tap_vss_band_ohm", "fill_vdd_band_ohm", "fill_vss_band_ohm"}
    hand = HAND_RPERSQ * WIDTH / 6.0
    for value in figures.values():
        assert value == pytest.approx(hand, rel=0.05)


def test_bands_in_a_child_cell(work):
    make_cell(work, "sf_tap", [], child_shapes=plain_bands())
    result, figures = run_bench(work)

    assert result.returncode == 0, result.stderr
    assert figures["tap_vdd_band_ohm"] == pytest.approx(HAND_RPERSQ * WIDTH / 6.0, rel=1e-3)


# LIMIT EDGE

def band_limits():
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    limits = {}
    for name in ("tap_vdd_band", "tap_vss_band", "fill_vdd_band", "fill_vss_band"):
        row = next(spec for spec in specs if spec["name"] == name)
        limits[row["figure"].split(".", 1)[1]] = row["max"]
    return limits


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_band_near_the_limit(work, factor):
    limits = band_limits()
    limit = max(limits.values())

    # Both layers share the width, so the pair reads rho * L / (2 * W).
    metal = round(HAND_RPERSQ * WIDTH / (2.0 * limit * factor), 3)
    shapes = band((VDD[0], VDD[0] + metal)) + band((VSS[0], VSS[0] + metal))
    make_cell(work, "sf_tap", shapes)
    make_cell(work, "sf_fill", shapes)
    result, figures = run_bench(work, ("sf_tap", "sf_fill"))

    assert result.returncode == 0, result.stderr
    for figure, maximum in limits.items():
        if factor > 1:
            assert figures[figure] > maximum
        else:
            assert figures[figure] < maximum


# NOTCHED BAND

def notched(span, hole):
    bottom, top = span
    low, high = hole
    shapes = band((bottom, top), 0.0, 30.0) + band((bottom, top), 40.0, WIDTH)
    if low > bottom:
        shapes += band((bottom, low), 30.0, 40.0)
    if high < top:
        shapes += band((high, top), 30.0, 40.0)
    return shapes


@pytest.mark.parametrize("where", ["edge", "middle"])
def test_notched_band(work, where):
    bottom, top = VDD
    hole = (bottom + 1.5, top) if where == "edge" else (bottom + 0.75, top - 0.75)
    make_cell(work, "sf_tap", notched(VDD, hole) + band(VSS))
    result, figures = run_bench(work)

    assert result.returncode == 0, result.stderr
    per_layer = HAND_RPERSQ * (70.0 / 3.0 + 10.0 / 1.5)
    assert figures["tap_vdd_band_ohm"] == pytest.approx(per_layer / 2.0, rel=0.01)
    assert figures["tap_vss_band_ohm"] == pytest.approx(HAND_RPERSQ * WIDTH / 6.0, rel=0.01)


# FAILURES

def test_no_band_metal(work):
    shapes = band(VDD) + band((8.0, 10.0))
    make_cell(work, "sf_tap", shapes)
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vss_band_ohm"])
    assert "tap_vdd_band_ohm" in figures


@pytest.mark.parametrize("layers", [LAYERS, ("Metal2",)])
def test_gap_across_band(work, layers):
    gapped = [layer for layer in LAYERS if layer in layers]
    whole = [layer for layer in LAYERS if layer not in layers]
    shapes = band(VDD, 0.0, 40.0, gapped) + band(VDD, 40.1, WIDTH, gapped) + band(VDD, layers=whole) + band(VSS)
    make_cell(work, "sf_tap", shapes)
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm"])
    assert "tap_vss_band_ohm" in figures


def test_staggered_halves(work):
    bottom, top = VDD
    middle = (bottom + top) / 2.0
    shapes = band((bottom, middle - 0.2), 0.0, 41.0) + band((middle + 0.2, top), 39.0, WIDTH) + band(VSS)
    make_cell(work, "sf_tap", shapes)
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm"])


@pytest.mark.parametrize("extent", [(1.0, 79.0), (0.0, 79.9)])
def test_band_short_of_the_sides(work, extent):
    make_cell(work, "sf_tap", band(VDD, *extent) + band(VSS))
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm"])


def test_missing_gds(work):
    write_lef(work / "lef" / "sf_tap.lef", "sf_tap")
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_garbled_gds(work):
    (work / "gds" / "sf_tap.gds").write_bytes(random.Random(7).randbytes(4096))
    write_lef(work / "lef" / "sf_tap.lef", "sf_tap")
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_missing_lef(work):
    write_gds(work / "gds" / "sf_tap.gds", "sf_tap", plain_bands())
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_garbled_lef(work):
    write_gds(work / "gds" / "sf_tap.gds", "sf_tap", plain_bands())
    (work / "lef" / "sf_tap.lef").write_bytes(random.Random(7).randbytes(4096))
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_lef_without_vdd_pin(work):
    make_cell(work, "sf_tap", plain_bands(), pins={"VSS": VSS})
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm"])
    assert "tap_vss_band_ohm" in figures


def test_lef_cut_after_the_macro_name(work):
    write_lef(work / "lef" / "sf_tap.lef", "sf_tap")
    path = work / "lef" / "sf_tap.lef"
    text = path.read_text()
    path.write_text(text[:text.index("MACRO sf_tap") + len("MACRO sf_tap")] + "\n")
    with pytest.raises(frame.BenchError, match="MACRO sf_tap has no SIZE"):
        frame.read_cell_lef(str(path), "sf_tap")


def test_lef_without_size(work):
    make_cell(work, "sf_tap", plain_bands(), size=False)
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_pdk_root_unset(work):
    make_cell(work, "sf_tap", plain_bands())
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result, figures = run_bench(work, env=env)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])
    assert "frame: PDK_ROOT is not set" in result.stderr


# TOP CELL

def test_gds_of_another_cell_fails(work):
    write_gds(work / "gds" / "sf_tap.gds", "sf_fill", plain_bands())
    write_lef(work / "lef" / "sf_tap.lef", "sf_tap")
    result, figures = run_bench(work)

    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])
    assert "no top cell sf_tap (top cells: sf_fill)" in result.stderr


def test_named_top_cell_is_taken_beside_another(work):
    # The other top cell has bands of half the height, which would read twice the resistance.
    layout = db.Layout()
    layout.dbu = 0.001
    for name, height in (("sf_tap_old", 1.5), ("sf_tap", 3.0)):
        cell = layout.create_cell(name)
        for layer, (x1, y1, x2, _) in band(VDD) + band(VSS):
            cell.shapes(layout.layer(*sfkit.layer(layer))).insert(db.DBox(x1, y1, x2, y1 + height))
    layout.write(str(work / "gds" / "sf_tap.gds"))
    write_lef(work / "lef" / "sf_tap.lef", "sf_tap")
    result, figures = run_bench(work)

    assert result.returncode == 0, result.stderr
    assert figures["tap_vdd_band_ohm"] == pytest.approx(HAND_RPERSQ * WIDTH / 6.0, rel=1e-3)


# METAL OUTSIDE THE BAND

def test_strap_outside_band(work):
    make_cell(work, "sf_tap", plain_bands())
    _, plain = run_bench(work)

    straps = [
        ("Metal2", (20.0, 0.0, 22.0, HEIGHT)),
        ("Metal3", (50.0, 0.0, 54.0, VSS[0])),
        ("Metal3", (50.0, VSS[1], 54.0, VDD[0])),
    ]
    make_cell(work, "sf_tap", plain_bands() + straps)
    result, strapped = run_bench(work)

    assert result.returncode == 0, result.stderr
    assert strapped == plain
    assert len(plain) == 2


def test_detached_piece_in_band(work):
    bottom, top = VDD
    shapes = band((bottom, bottom + 2.0)) + band((bottom + 2.5, top), 10.0, 20.0) + band(VSS)
    make_cell(work, "sf_tap", shapes)
    result, figures = run_bench(work)

    assert result.returncode == 0, result.stderr
    assert figures["tap_vdd_band_ohm"] == pytest.approx(HAND_RPERSQ * WIDTH / 4.0, rel=1e-3)


# CELL NAMED BY THE EXTRACTED NETLIST

def run_with_netlist(work, text):
    netlist = work / "extracted.spice"
    if text is not None:
        netlist.write_text(text)
    command = [
        sys.executable, str(BENCH),
        "--gds-dir", str(work / "gds"),
        "--lef-dir", str(work / "lef"),
        "--netlist", str(netlist),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = dict(
        (match.group(1), float(match.group(2)))
        for match in map(FIGURE.match, result.stdout.splitlines())
        if match
    )
    return result, figures


def test_netlist_names_the_cell(work):
    make_cell(work, "sf_tap", plain_bands())
    make_cell(work, "sf_fill", plain_bands())
    result, figures = run_with_netlist(work, "* extracted\n.subckt sf_fill VDD VSS\nCw0 VDD VSS 1f\n.ends sf_fill\n")
    assert result.returncode == 0, result.stderr
    assert sorted(figures) == ["fill_vdd_band_ohm", "fill_vss_band_ohm"]


def test_cells_of_a_signoff_run_folder(work):
    make_cell(work, "sf_tap", plain_bands())
    make_cell(work, "sf_fill", plain_bands())
    (work / "cells.spice").write_text(".subckt sf_tap VDD VSS\n.ends\n.subckt sf_fill VDD VSS\n.ends\n")
    command = [sys.executable, str(BENCH), "--gds-dir", str(work / "gds"), "--lef-dir", str(work / "lef")]
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    environment.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if not line.startswith("*")]
    assert sorted(names) == ["fill_vdd_band_ohm", "fill_vss_band_ohm", "tap_vdd_band_ohm", "tap_vss_band_ohm"]


def test_netlist_without_a_supply_port_fails(work):
    make_cell(work, "sf_tap", plain_bands())
    result, figures = run_with_netlist(work, ".subckt sf_tap VDD\n.ends\n")
    assert_failed(result, figures, ["tap_vdd_band_ohm", "tap_vss_band_ohm"])


def test_garbled_or_missing_netlist_fails(work):
    make_cell(work, "sf_tap", plain_bands())
    result, figures = run_with_netlist(work, "garbage\n")
    assert_failed(result, figures, ["tap_vdd_band_ohm"])
    result, figures = run_with_netlist(work, None)
    assert_failed(result, figures, ["tap_vdd_band_ohm"])


# THE BUILT FRAME CELLS

def test_built_frame_cells_meet_the_band_limit(kit):
    for cell in ("sf_tap", "sf_fill"):
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), "run `make gds` first"
    result = subprocess.run(
        [sys.executable, str(BENCH)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    figures = dict(
        (match.group(1), float(match.group(2)))
        for match in map(FIGURE.match, result.stdout.splitlines())
        if match
    )
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["figure"].split(".", 1)[1]: row["max"] for row in limits["spec"] if row["figure"].startswith("frame.")}
    assert sorted(figures) == sorted(rows)
    for name, limit in rows.items():
        assert figures[name] <= limit, f"{name} = {figures[name]} over {limit}"
        assert figures[name] == pytest.approx(HAND_RPERSQ * WIDTH / 3.0 / 2, rel=0.05)
