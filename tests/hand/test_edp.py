import pytest

import hand

NAND2_MISS = pytest.mark.xfail(strict=True, raises=hand.HandMiss, reason="miss:nand2_edp_0p3 in signoff/pending")
INV_MISS = pytest.mark.xfail(strict=True, raises=hand.HandMiss, reason="miss:inv_edp_0p3 in signoff/pending")


@pytest.mark.parametrize("load", [pytest.param(load, id=f"inv_edp_{load}", marks=INV_MISS if load == "0p3" else ())
                                  for load in hand.LOADS])
def test_energy_delay_product_of_sf_inv_4_against_the_twin(load):
    hand.check_edp(hand.edp_ratios(load))


@pytest.mark.parametrize("load", [pytest.param(load, id=f"nand2_edp_{load}", marks=NAND2_MISS if load == "0p3" else ())
                                  for load in hand.LOADS])
def test_energy_delay_product_of_sf_nand2_4_against_the_twin(load):
    hand.check_edp(hand.edp_ratios(load, "nand2_edp_ratio"))
