import pytest

import hand
from hand import value, within
from benches.figures import REGISTER_STATES

CORNER = "tt"
VDD = hand.CORNERS[CORNER]["vdd"]
TWIN = "sf_dfrbp_4_cmos"
TWIN_OUTPUT = {"XMPP": "output", "XMPD": "output"}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("register")


@pytest.fixture(scope="module")
def levels():
    return hand.printed(hand.run_folder("levels", CORNER))[0]


@pytest.fixture(scope="module")
def leakage():
    return hand.printed(hand.run_folder("leakage", CORNER))[0]


@pytest.fixture(scope="module")
def mpp_drop(work):
    device = hand.schematic_devices("sf_dfrbp_4")["XMPP"]
    return hand.device_figures(device, CORNER, work / "dfrbp_XMPP")["drop"]


# LEVELS

# Only XMPP holds Q high against the load: MPU's gate is low with CLK low, and with CLK high its
# source sits within 2 mV of its gate. A factor of 2 in the load current doubles or halves the drop,
# and a missing XMPP lets Q fall by tenths of a volt, both far outside 20 percent. The extracted Q
# and VDD wiring adds at most 10 uA times the 15 ohm of the output-path limits, 9 percent of the drop.
@pytest.mark.parametrize("figure", ["dfrbp_4_high_frac", "dfrbp_4_q1clk1_frac", "dfrbp_4_q1clk0_frac"])
def test_register_high_level_against_mpp(levels, mpp_drop, figure):
    within((1 - value(levels, figure)) * VDD, mpp_drop, 0.20, f"drop of the Q high level of sf_dfrbp_4 ({figure})")


# LEAKAGE

# The bench's latch nodes lie within microvolts of their rails, so the devices alone at rail bias
# give the twin's current to a few percent. At tt XMPP and XMPD each draw more than a quarter of it
# in every state, so 10 percent still catches a missing output device.
def test_twin_leakage_in_its_worst_state_against_devices(leakage, work):
    currents = {state: value(leakage, f"{TWIN}_{state}_na") for state in REGISTER_STATES}
    state = max(currents, key=currents.get)
    assert value(leakage, f"{TWIN}_worst_na") == pytest.approx(currents[state], rel=1e-5)

    levels = hand.twin_levels(*hand.stored_and_clock(state))
    alone = hand.devices_at_bias(TWIN, hand.schematic_devices(TWIN), levels, TWIN_OUTPUT, CORNER,
                                 work / f"twin_{state}")
    within(currents[state], (alone["output"] + alone["core"]) * 1e9, 0.10, f"{TWIN} in state {state}")
