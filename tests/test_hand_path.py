import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "hand"))
import drawn_path  # noqa: E402
import hand  # noqa: E402
import sfkit  # noqa: E402

RULES = {"metal1": 0.1, "metal2": 0.1, "cont": 10.0, "via1": 6.0}

# NMOS with its Y side left of the gate, strap, column and pin, in um
SHAPES = {
    "Activ": [(0, 0, 2, 3)],
    "GatPoly": [(1, -0.2, 1.2, 3.2)],
    "Cont": [(0.3, 1, 0.46, 1.16), (0.6, 1, 0.76, 1.16), (0.3, 2, 0.46, 2.16), (0.6, 2, 0.76, 2.16),
             (1.5, 1, 1.66, 1.16)],
    "Metal1": [(0.1, 0, 0.9, 3), (1.4, 0, 1.7, 3), (5, 0.5, 7, 11)],
    "Metal2": [(0, 0.5, 6, 2.5), (5, 0.5, 7, 8), (5, 10, 7, 11.5)],
    "Via1": [(0.3, 1.2, 0.49, 1.39), (0.3, 1.8, 0.49, 1.99),
             (5.5, 3, 5.69, 3.19), (5.5, 5, 5.69, 5.19), (5.5, 7, 5.69, 7.19),
             (5.2, 10.405, 5.39, 10.595), (5.7, 10.405, 5.89, 10.595), (6.2, 10.405, 6.39, 10.595),
             (6.7, 10.405, 6.89, 10.595)],
}


def write_cell(path, shapes=SHAPES, label="Y"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    for name, boxes in shapes.items():
        index = layout.layer(*sfkit.layer(name))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    cell.shapes(layout.layer(*sfkit.layer("Metal2", "text"))).insert(db.DText(label, 6, 10.8))
    layout.write(str(path))
    return path


def test_geometry_and_arithmetic(tmp_path):
    geometry = drawn_path.pull_down_geometry(write_cell(tmp_path / "demo.gds"), "demo")
    assert {name: geometry[name] for name in ("contacts", "strip_cuts", "column_cuts", "pin_cuts")} == {
        "contacts": 4, "strip_cuts": 2, "column_cuts": 3, "pin_cuts": 4}
    expected = {"strap_length": 4.5, "strap_height": 2, "both_length": 6.5, "metal1_length": 2.5,
                "metal1_width": 2, "metal2_width": 2}
    assert {name: geometry[name] for name in expected} == pytest.approx(expected)

    parts = drawn_path.pull_down_y_path(geometry, RULES)
    assert parts == pytest.approx({"contacts": 2.5, "strip_cuts": 3.0, "strap": 0.225,
                                   "column": 0.1625 + 0.125, "column_cuts": 2.0, "pin_cuts": 1.5})


def test_missing_layer_or_shape_fails(tmp_path):
    without_via1 = {name: boxes for name, boxes in SHAPES.items() if name != "Via1"}
    with pytest.raises(hand.HandError):
        drawn_path.pull_down_geometry(write_cell(tmp_path / "no_via1.gds", without_via1), "demo")
    with pytest.raises(hand.HandError):
        drawn_path.pull_down_geometry(write_cell(tmp_path / "no_label.gds", label="A"), "demo")
    with pytest.raises(hand.HandError):
        drawn_path.pull_down_geometry(write_cell(tmp_path / "demo.gds"), "other")


def test_missing_gds_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(drawn_path, "GDS", tmp_path)
    with pytest.raises(hand.HandError):
        drawn_path.gds("demo")


def test_rules_of_one_variant(tmp_path):
    rules = tmp_path / "extract.tech"
    rules.write_text("\n".join([
        "extract", " style ngspice variants (),(hrhc)", "variants ()",
        " resist (allm1)/metal1 110", " resist (allm2)/metal2 88",
        " contact alldiffcont 17000", " contact via1 9000", "variants (hrhc)",
        " resist (allm1)/metal1 135", " resist (allm2)/metal2 103",
        " contact alldiffcont 22000", " contact via1 20000", "end", ""]))
    assert drawn_path.extraction_rules("()", rules) == pytest.approx(
        {"metal1": 0.11, "metal2": 0.088, "cont": 17.0, "via1": 9.0})
    assert drawn_path.extraction_rules("(hrhc)", rules)["via1"] == pytest.approx(20.0)
    with pytest.raises(hand.HandError):
        drawn_path.extraction_rules("(lrlc)", rules)
