import pytest

import drawn_path
import hand

CELLS = ("sf_inv_4", "sf_inv_4_cmos", "sf_nand2_4", "sf_nand2_4_cmos", "sf_dfrbp_4", "sf_dfrbp_4_cmos")
KINDS = ("y", "supply")
ROLES = {
    "sf_inv_4": ["mpu", "mpp", "mpd"],
    "sf_inv_4_cmos": ["mpp", "mpd"],
    "sf_nand2_4": ["mpu", "mpp", "mpd"],
    "sf_nand2_4_cmos": ["mppa", "mppb", "mpd"],
    "sf_dfrbp_4": ["mpu", "mpp", "mpd"],
    "sf_dfrbp_4_cmos": ["mpp", "mpd"],
}
OUTPUTS = {"sf_dfrbp_4": "Q", "sf_dfrbp_4_cmos": "Q"}
STACKS = {"sf_nand2_4": "YN", "sf_nand2_4_cmos": "YN"}


@pytest.mark.parametrize("cell", CELLS)
def test_output_devices_of_every_cell(cell):
    found = hand.device_paths(hand.extracted_netlist(cell), cell)
    assert list(found) == ROLES[cell]
    assert {path["output_net"] for path in found.values()} == {OUTPUTS.get(cell, "Y")}
    assert found["mpd"].get("stack_net") == STACKS.get(cell)


@pytest.mark.parametrize("cell, kind", [
    pytest.param(cell, kind, id=f"{cell}_{OUTPUTS.get(cell, 'Y').lower() if kind == 'y' else kind}_path")
    for cell in CELLS for kind in KINDS])
def test_output_path_of_every_device(cell, kind):
    found = hand.device_paths(hand.extracted_netlist(cell), cell)
    hand.check_paths(found, [kind])


# The NAND2's VSS path runs from XMPDA's YN terminals through the stack net to XMPDB's VSS terminals.
HAND_PATHS = {
    "y": (drawn_path.pull_down_geometry, drawn_path.pull_down_y_path),
    "supply": (drawn_path.pull_down_supply_geometry, drawn_path.pull_down_supply_path),
}


@pytest.mark.parametrize("cell, kind", [
    ("sf_inv_4_cmos", "y"), ("sf_inv_4", "y"), ("sf_inv_4", "supply"), ("sf_nand2_4", "y"), ("sf_nand2_4", "supply"),
], ids=lambda value: value)
def test_pull_down_path_against_hand(cell, kind):
    measured = hand.device_paths(hand.extracted_netlist(cell), cell)["mpd"][kind]
    read, model = HAND_PATHS[kind]
    estimate = sum(model(read(drawn_path.gds(cell), cell), drawn_path.extraction_rules()).values())
    hand.within(measured, estimate, 0.20, f"{cell} pull-down {'Y' if kind == 'y' else 'VSS'} path")
