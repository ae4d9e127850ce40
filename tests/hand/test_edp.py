import pytest

import hand

MISSES = {"0p3": "miss:inv_edp_0p3 in signoff/pending"}


def rows():
    out = []
    for load in hand.LOADS:
        marks = []
        if load in MISSES:
            marks = [pytest.mark.xfail(strict=True, raises=hand.HandMiss, reason=MISSES[load])]
        out.append(pytest.param(load, marks=marks, id=f"inv_edp_{load}"))
    return out


@pytest.mark.parametrize("load", rows())
def test_energy_delay_product_of_sf_inv_4_against_the_twin(load):
    hand.check_edp(hand.edp_ratios(load))
