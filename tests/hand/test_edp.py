import pytest

import hand


@pytest.mark.parametrize("load", [pytest.param(load, id=f"inv_edp_{load}") for load in hand.LOADS])
def test_energy_delay_product_of_sf_inv_4_against_the_twin(load):
    hand.check_edp(hand.edp_ratios(load))
