import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import sfkit  # noqa: E402
from benches.paths import DEVICE  # noqa: E402

LIBRARY = tomllib.loads((ROOT / "signoff" / "cells.toml").read_text())["library"]
CELLS = [name for name in LIBRARY["cells"] if not name.startswith("sf_row_")]
SUPPLIES = ("VDD", "VSS")
FRAME_CELLS = ("sf_tap", "sf_fill")


def antennas(cell):
    return sfkit.lef_antennas(ROOT / "lef" / f"{cell}.lef", cell)


def schematic_gate_area(cell, pin):
    """W x L in um2 summed over the schematic's devices whose gate is on pin."""
    total = 0.0
    for line in (ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines():
        found = DEVICE.match(line.strip())
        if not found or found.group(3) != pin:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", found.group(7)))
        total += float(sizes["w"]) * float(sizes["l"])
    return total


def pin_directions(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    return dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", text, re.M))


# READER

def test_reader_against_the_kit_lef():
    pins = sfkit.lef_antennas(sfkit.path("stdcell_lef"), "sg13g2_inv_4")
    assert pins["A"] == {"gate": 0.9672, "diff": None}
    assert pins["Y"] == {"gate": None, "diff": 1.4136}
    assert pins["VDD"] == {"gate": None, "diff": None}


def lef_with(line):
    return f"MACRO demo\n  PIN A\n    DIRECTION INPUT ;\n{line}\n  END A\nEND demo\nEND LIBRARY\n"


def test_garbled_or_missing_areas_fail(tmp_path):
    for line in ("    ANTENNAGATEAREA x LAYER Metal1 ;", "    ANTENNAGATEAREA -0.2 ;",
                 "    ANTENNADIFFAREA 0.2 LAYER ;", "    ANTENNADIFFAREA"):
        lef = tmp_path / "demo.lef"
        lef.write_text(lef_with(line))
        with pytest.raises(sfkit.KitError, match="garbled ANTENNA"):
            sfkit.lef_antennas(lef, "demo")
    lef.write_text(lef_with("    ANTENNAGATEAREA 0.2 LAYER Metal1 ;"))
    assert sfkit.lef_antennas(lef, "demo") == {"A": {"gate": 0.2, "diff": None}}
    with pytest.raises(sfkit.KitError, match="no MACRO other"):
        sfkit.lef_antennas(lef, "other")
    with pytest.raises(sfkit.KitError):
        sfkit.lef_antennas(tmp_path / "missing.lef", "demo")


# OUR ABSTRACTS

def test_gate_area_of_sf_inv_4_a_against_the_schematic():
    drawn = antennas("sf_inv_4")["A"]["gate"]
    # XMPD 3.48, XMPRE 1.90 and XNPRE 0.95 um on A, at L = 0.13 um
    assert schematic_gate_area("sf_inv_4", "A") == pytest.approx((3.48 + 1.90 + 0.95) * 0.13, abs=1e-6)
    assert drawn == pytest.approx(schematic_gate_area("sf_inv_4", "A"), rel=0.01)


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_carries_its_areas(cell):
    pins = antennas(cell)
    directions = pin_directions(cell)
    assert set(pins) == set(directions)
    for pin, areas in pins.items():
        if pin in SUPPLIES or cell in FRAME_CELLS:
            assert areas == {"gate": None, "diff": None}, pin
        elif directions[pin] == "INPUT":
            assert areas["diff"] is None, pin
            assert areas["gate"] == pytest.approx(schematic_gate_area(cell, pin), rel=0.01), pin
        else:
            assert directions[pin] == "OUTPUT", pin
            assert areas["gate"] is None and areas["diff"] > 0, pin
