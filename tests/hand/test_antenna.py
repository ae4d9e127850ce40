import re

import pytest

import hand

OUTPUTS = {"sf_inv_4": "Y", "sf_inv_4_cmos": "Y", "sf_nand2_4": "Y", "sf_nand2_4_cmos": "Y"}
AREA = re.compile(r"\b(ad|as)=([0-9.eE+-]+)p(?=\s|$)")


def extracted_diffusion(cell, net):
    """Drain and source area in um2 that Magic gives the device terminals on net."""
    piece = hand.net_piece(net)
    total = 0.0
    for line in hand.subcircuit(hand.extracted_netlist(cell), cell):
        found = hand.DEVICE.match(line.strip())
        if not found:
            continue
        areas = dict(AREA.findall(found.group(7)))
        if set(areas) != {"ad", "as"}:
            raise hand.HandError(f"{cell}: {found.group(1)} has no ad and as in square micrometres (p)")
        if piece.match(found.group(2)):
            total += float(areas["ad"])
        if piece.match(found.group(4)):
            total += float(areas["as"])
    if total == 0.0:
        raise hand.HandError(f"{cell}: no extracted diffusion on {net}")
    return total


@pytest.mark.parametrize("cell", OUTPUTS)
def test_drain_area_in_the_abstract_against_extraction(cell):
    net = OUTPUTS[cell]
    written = hand.kit.lef_antennas(hand.ROOT / "lef" / f"{cell}.lef", cell)[net]["diff"]
    hand.within(written, extracted_diffusion(cell, net), 0.01, f"{cell} {net} drain area (um2)")
