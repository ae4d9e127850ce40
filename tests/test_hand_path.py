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


# Two fingers, Y strips outside and the source between the gates
TWO_FINGERS = {
    **SHAPES,
    "Activ": [(0, 0, 3.2, 3)],
    "GatPoly": [(0.9, -0.2, 1.1, 3.2), (2.1, -0.2, 2.3, 3.2)],
    "Cont": [(0.2, 1, 0.36, 1.16), (0.2, 2, 0.36, 2.16),
             (1.5, 1, 1.66, 1.16),
             (2.55, 1, 2.71, 1.16), (2.89, 1, 3.05, 1.16), (2.55, 2, 2.71, 2.16), (2.89, 2, 3.05, 2.16)],
    "Metal1": [(0.1, 0, 0.7, 3), (1.3, 0, 1.9, 3), (2.5, 0, 3.1, 3), (5, 0.5, 7, 11)],
    "Via1": [(0.3, 1.2, 0.49, 1.39), (0.3, 1.8, 0.49, 1.99), (2.7, 1.2, 2.89, 1.39), (2.7, 1.8, 2.89, 1.99),
             *SHAPES["Via1"][2:]],
}

# SHAPES with the source rail dropped onto a Metal1 piece over the tap and a second piece beside it.
# Of the two outer pieces, one has no Via1 and the other no tap contact, so neither joins the tap to the band.
ON_TAP = {
    **SHAPES,
    "Activ": [(0, 0, 2, 3), (0, -3.5, 8, -1.5)],
    "Cont": [*SHAPES["Cont"][:4], (1.47, 0.92, 1.63, 1.08), (1.47, 1.92, 1.63, 2.08),
             (0.8, -3, 0.96, -2.84), (1.3, -3, 1.46, -2.84), (1.8, -3, 1.96, -2.84), (2.2, -3, 2.36, -2.84),
             (3.7, -3, 3.86, -2.84), (4.1, -3, 4.26, -2.84), (7.4, -3, 7.56, -2.84)],
    "Metal1": [(0.1, 0, 0.9, 3), (1.4, -2.2, 1.65, 3), (0.5, -3.5, 2.5, -2), (3.5, -3.5, 4.5, -2), (5, 0.5, 7, 11),
               (7.2, -3.5, 7.8, -2), (-4.5, -3.5, -3.5, -2)],
    "Via1": [*SHAPES["Via1"], (0.8, -2.6, 0.99, -2.41), (1.8, -2.6, 1.99, -2.41),
             (3.7, -2.6, 3.89, -2.41), (4.1, -2.6, 4.29, -2.41), (-4.1, -2.6, -3.91, -2.41)],
    "Metal3": [(-5, -4, 8, -1)],
}
VSS_LABEL = [("Metal3", "VSS", 6, -2.5)]

# XMPU, its Y strip left of the gate and its drain up to the VDD band, placed left of x = 0
PULL_UP = {
    "Activ": [(-4, 0, -2, 3)],
    "GatPoly": [(-3, -0.2, -2.8, 3.2)],
    "Cont": [(-3.7, 1, -3.54, 1.16), (-3.7, 2, -3.54, 2.16), (-2.53, 1, -2.37, 1.16)],
    "Metal1": [(-3.9, 0, -3.1, 3), (-2.6, 0, -2.3, 9.5)],
    "Via1": [(-3.7, 1.5, -3.51, 1.69)],
}
VDD_BAND = (-5, 8.5, 10, 9.5)


def write_cell(path, shapes=SHAPES, label="Y", texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    for name, boxes in shapes.items():
        index = layout.layer(*sfkit.layer(name))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    cell.shapes(layout.layer(*sfkit.layer("Metal2", "text"))).insert(db.DText(label, 6, 10.8))
    for name, text, x, y in texts:
        cell.shapes(layout.layer(*sfkit.layer(name, "text"))).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def with_pull_up(order):
    """ON_TAP with XMPU on the same strap, drawn first (left of the pull-down) or last (right of the column)."""
    shift = 0 if order == "first" else 11.5
    shapes = {name: list(boxes) for name, boxes in ON_TAP.items()}
    shapes["Metal2"] = [(-4.5, 0.5, 10, 2.5), *SHAPES["Metal2"][1:]]
    shapes["Metal3"] = [*shapes["Metal3"], VDD_BAND]
    for name, boxes in PULL_UP.items():
        moved = [(left + shift, bottom, right + shift, top) for left, bottom, right, top in boxes]
        shapes[name] = moved + shapes[name] if order == "first" else shapes[name] + moved
    return shapes


def without(shapes, name, *boxes):
    return {**shapes, name: [box for box in shapes[name] if box not in boxes]}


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


def test_two_fingers_make_a_ladder(tmp_path):
    geometry = drawn_path.pull_down_geometry(write_cell(tmp_path / "demo.gds", TWO_FINGERS), "demo")
    assert geometry["channels"] == 2
    assert geometry["strips"] == [pytest.approx({"contacts": 2, "cuts": 2, "strap_length": 4.6}),
                                  pytest.approx({"contacts": 4, "cuts": 2, "strap_length": 2.2})]

    # Worked out from RULES. The far strip is 10/2 + 6/2 = 8 ohm, the near one 10/4 + 6/2 = 5.5 ohm.
    # The strap adds 0.1 * (4.6 - 2.2) / 2 = 0.12 ohm between them and 0.1 * 2.2 / 2 = 0.11 ohm to the column.
    parts = drawn_path.pull_down_y_path(geometry, RULES)
    assert parts == pytest.approx({"strips": 1 / (1 / 8.12 + 1 / 5.5) + 0.11, "column": 0.1625 + 0.125,
                                   "column_cuts": 2.0, "pin_cuts": 1.5})


def test_supply_path(tmp_path):
    geometry = drawn_path.pull_down_supply_geometry(write_cell(tmp_path / "demo.gds", ON_TAP, texts=VSS_LABEL),
                                                    "demo")
    assert geometry == {"rails": [pytest.approx({"contacts": 2, "length": 3.5, "width": 0.25})],
                        "tap_contacts": 4, "tap_cuts": 2, "others": [{"contacts": 2, "cuts": 2}]}

    # Worked out from RULES. The rail runs from its contacts' middle (y = 1.5) to the piece's top (y = -2).
    # The piece's two cuts (3 ohm) are in parallel with its four tap contacts (2.5 ohm) in series with
    # the other piece's two contacts and two cuts (5 + 3 ohm).
    parts = drawn_path.pull_down_supply_path(geometry, RULES)
    assert parts == pytest.approx({"contacts": 5.0, "rail": 0.1 * 3.5 / 0.25, "tap": 1 / (1 / 3 + 1 / 10.5)})


# A piece less than twice the rail width tall, which an opening of the piece would drop whole
def test_supply_path_over_a_thin_piece(tmp_path):
    thin = {**ON_TAP}
    thin["Metal1"] = [(0.5, -2.45, 2.5, -2) if box == (0.5, -3.5, 2.5, -2) else box for box in ON_TAP["Metal1"]]
    thin["Cont"] = [(box[0], -2.35, box[2], -2.19) if box[1] == -3 and box[0] < 3 else box for box in ON_TAP["Cont"]]
    thin["Via1"] = [(box[0], -2.32, box[2], -2.13) if box[1] == -2.6 and 0 < box[0] < 3 else box
                    for box in ON_TAP["Via1"]]
    geometry = drawn_path.pull_down_supply_geometry(write_cell(tmp_path / "demo.gds", thin, texts=VSS_LABEL), "demo")
    assert geometry["rails"] == [pytest.approx({"contacts": 2, "length": 3.5, "width": 0.25})]


@pytest.mark.parametrize("order", ["first", "last"])
def test_pull_up_is_left_out(tmp_path, order):
    texts = VSS_LABEL + [("Metal3", "VDD", 0, 9)]
    both = write_cell(tmp_path / "both.gds", with_pull_up(order), texts=texts)
    alone = write_cell(tmp_path / "alone.gds", ON_TAP, texts=VSS_LABEL)

    geometry = drawn_path.pull_down_geometry(both, "demo")
    assert (geometry["contacts"], geometry["strip_cuts"], geometry["strap_length"]) == (4, 2, pytest.approx(4.5))
    assert geometry == drawn_path.pull_down_geometry(alone, "demo")
    assert drawn_path.pull_down_supply_geometry(both, "demo") == drawn_path.pull_down_supply_geometry(alone, "demo")


@pytest.mark.parametrize("shapes, texts", [
    pytest.param(ON_TAP, [], id="no_vss_label"),
    pytest.param(ON_TAP, [("Metal3", "VDD", 6, -2.5)], id="vss_band_labelled_vdd"),
    pytest.param(without(ON_TAP, "Activ", (0, -3.5, 8, -1.5)), VSS_LABEL, id="no_tap"),
    pytest.param(without(ON_TAP, "Metal1", (3.5, -3.5, 4.5, -2)), VSS_LABEL, id="no_other_piece"),
    pytest.param(without(ON_TAP, "Via1", (0.8, -2.6, 0.99, -2.41), (1.8, -2.6, 1.99, -2.41)), VSS_LABEL,
                 id="no_cuts_on_the_piece"),
])
def test_supply_path_without_a_part_fails(tmp_path, shapes, texts):
    with pytest.raises(hand.HandError):
        drawn_path.pull_down_supply_geometry(write_cell(tmp_path / "demo.gds", shapes, texts=texts), "demo")


def test_two_nmos_without_vss_label_fail(tmp_path):
    path = write_cell(tmp_path / "demo.gds", with_pull_up("first"), texts=[("Metal3", "VDD", 0, 9)])
    with pytest.raises(hand.HandError):
        drawn_path.pull_down_geometry(path, "demo")


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    for path in (garbled, tmp_path / "missing.gds"):
        with pytest.raises(hand.HandError, match="cannot read"):
            drawn_path.pull_down_supply_geometry(path, "demo")
        with pytest.raises(hand.HandError, match="cannot read"):
            drawn_path.pull_down_geometry(path, "demo")

    rules = tmp_path / "extract.tech"
    rules.write_text("\n".join(["variants ()", " resist (allm1)/metal1 1l0", " resist (allm2)/metal2 88",
                                " contact alldiffcont 17000", " contact via1 9000", "end", ""]))
    with pytest.raises(hand.HandError, match="garbled value"):
        drawn_path.extraction_rules("()", rules)
    with pytest.raises(hand.HandError):
        drawn_path.extraction_rules("()", tmp_path / "missing.tech")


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
