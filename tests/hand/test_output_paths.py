import pytest

import drawn_path
import hand

CELLS = ("sf_inv_4", "sf_inv_4_cmos", "sf_nand2_4", "sf_nand2_4_cmos")
KINDS = ("y", "supply")
ROLES = {
    "sf_inv_4": ["mpu", "mpp", "mpd"],
    "sf_inv_4_cmos": ["mpp", "mpd"],
    "sf_nand2_4": ["mpu", "mpp", "mpd"],
    "sf_nand2_4_cmos": ["mppa", "mppb", "mpd"],
}


@pytest.mark.parametrize("cell", CELLS)
def test_output_devices_of_every_cell(cell):
    found = hand.device_paths(hand.extracted_netlist(cell), cell)
    assert list(found) == ROLES[cell]


@pytest.mark.parametrize("cell, kind", [pytest.param(cell, kind, id=f"{cell}_{kind}_path")
                                        for cell in CELLS for kind in KINDS])
def test_output_path_of_every_device(cell, kind):
    found = hand.device_paths(hand.extracted_netlist(cell), cell)
    hand.check_paths(found, [kind])


def test_pull_down_y_path_against_hand():
    cell = "sf_inv_4_cmos"
    measured = hand.device_paths(hand.extracted_netlist(cell), cell)["mpd"]["y"]
    geometry = drawn_path.pull_down_geometry(drawn_path.gds(cell), cell)
    estimate = sum(drawn_path.pull_down_y_path(geometry, drawn_path.extraction_rules()).values())
    hand.within(measured, estimate, 0.20, f"{cell} pull-down Y path")
