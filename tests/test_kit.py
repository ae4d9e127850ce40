import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import sfkit

CASES = ROOT / "tests" / "cases"

TECH_LEF = """VERSION 5.8 ;
LAYER Metal2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.2 ;
END Metal2
LAYER Metal3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE 4.48E-05 ;
END Metal3
END LIBRARY
"""


# INSTALLED KIT

def test_metal_layer_numbers():
    assert sfkit.layer("Metal2") == (10, 0)
    assert sfkit.layer("Metal3", "drawing") == (30, 0)
    assert sfkit.layers()["Metal2.pin"] == (10, 2)


def test_absent_layer_is_named():
    with pytest.raises(sfkit.KitError, match="Metal9.pin"):
        sfkit.layer("Metal9", "pin")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_sheet_resistance(layer):
    assert sfkit.sheet_resistance(layer) == pytest.approx(0.103)


def test_metal4_wire_capacitance():
    area, edge = sfkit.wire_capacitance("Metal4")
    assert area == pytest.approx(8.94e-6)
    assert edge == pytest.approx(4.5e-5)


def test_kit_cell_sizes():
    sizes = sfkit.lef_sizes(sfkit.path("stdcell_lef"), ["sg13g2_inv_1", "sg13g2_fill_2"])
    assert sizes == {"sg13g2_inv_1": (1.44, 3.78), "sg13g2_fill_2": (0.96, 3.78)}


def test_absent_macro_is_named():
    with pytest.raises(sfkit.KitError, match="sg13g2_nocell_9"):
        sfkit.lef_sizes(sfkit.path("stdcell_lef"), ["sg13g2_inv_1", "sg13g2_nocell_9"])


def test_ngspice_environment(tmp_path):
    environment = sfkit.ngspice_env({"PATH": "/usr/bin"})
    assert environment["PDK"] == "ihp-sg13g2"
    assert Path(environment["PDK_ROOT"]) / "ihp-sg13g2" == sfkit.root()
    assert environment["OMP_NUM_THREADS"] == "1"
    assert environment["PATH"] == "/usr/bin"

    copy = sfkit.copy_spiceinit(tmp_path)
    assert copy.read_bytes() == sfkit.path("spiceinit").read_bytes()


# KIT LOOKUP REFUSED

def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sfkit.KitError, match="^PDK_ROOT is not set"):
        sfkit.root()


def test_empty_pdk_root_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(sfkit.KitError, match="^PDK_ROOT is not set"):
        sfkit.path("layers")


def test_pdk_root_without_the_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sfkit.KitError, match="ihp-sg13g2"):
        sfkit.root()


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sfkit.KitError, match="sg13g2_tech.lef"):
        sfkit.path("tech_lef")


def test_unknown_file_name_is_refused():
    with pytest.raises(sfkit.KitError, match="nofile"):
        sfkit.path("nofile")


# LAYER FILES

def test_grouped_layers_are_read():
    assert sfkit.layers(CASES / "grouped_layers.lyp") == {
        "Metal1.drawing": (8, 0),
        "Metal2.pin": (10, 2),
        "Via1.drawing": (19, 0),
    }


def test_garbled_layers_are_refused():
    with pytest.raises(sfkit.KitError, match="garbled layer file .*garbled_layers.lyp"):
        sfkit.layers(CASES / "garbled_layers.lyp")


@pytest.mark.parametrize("text", [
    "",
    "<layer-properties/>",
    "<layer-properties><properties><name>Metal1.drawing</name><source>8/x</source></properties></layer-properties>",
    "<layer-properties>"
    "<properties><name>Metal1.drawing</name><source>8/0</source></properties>"
    "<properties><name>Metal1.drawing</name><source>9/0</source></properties>"
    "</layer-properties>",
])
def test_bad_layer_tables_are_refused(tmp_path, text):
    table = tmp_path / "bad.lyp"
    table.write_text(text)
    with pytest.raises(sfkit.KitError, match="garbled layer file"):
        sfkit.layers(table)


# TECH LEF

def test_missing_rpersq_is_refused(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(TECH_LEF)  # Metal2 without RESISTANCE RPERSQ
    assert sfkit.sheet_resistance("Metal3", lef) == pytest.approx(0.103)
    with pytest.raises(sfkit.KitError, match="no RESISTANCE RPERSQ for Metal2"):
        sfkit.sheet_resistance("Metal2", lef)


def test_wire_capacitance_of_a_layer(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(TECH_LEF)
    assert sfkit.wire_capacitance("Metal3", lef) == (pytest.approx(1.2e-5), pytest.approx(4.48e-5))
    with pytest.raises(sfkit.KitError, match="no CAPACITANCE CPERSQDIST for Metal2"):
        sfkit.wire_capacitance("Metal2", lef)


def test_missing_edge_capacitance_is_refused(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(TECH_LEF.replace("  EDGECAPACITANCE 4.48E-05 ;\n", ""))
    with pytest.raises(sfkit.KitError, match="no EDGECAPACITANCE for Metal3"):
        sfkit.wire_capacitance("Metal3", lef)


@pytest.mark.parametrize("old, new", [
    ("CPERSQDIST 1.20E-05", "CPERSQDIST 1.20E-05x"),
    ("CPERSQDIST 1.20E-05", "CPERSQDIST nan"),
    ("EDGECAPACITANCE 4.48E-05", "EDGECAPACITANCE"),
    ("EDGECAPACITANCE 4.48E-05", "EDGECAPACITANCE -4.48E-05"),
    ("EDGECAPACITANCE 4.48E-05", "EDGECAPACITANCE 0"),
])
def test_garbled_wire_capacitance_is_refused(tmp_path, old, new):
    lef = tmp_path / "tech.lef"
    lef.write_text(TECH_LEF.replace(old, new))
    with pytest.raises(sfkit.KitError, match="bad (CAPACITANCE CPERSQDIST|EDGECAPACITANCE).* for Metal3"):
        sfkit.wire_capacitance("Metal3", lef)


def test_unreadable_technology_lef_is_refused(tmp_path):
    with pytest.raises(sfkit.KitError, match="cannot read technology LEF"):
        sfkit.wire_capacitance("Metal4", tmp_path / "absent.lef")
