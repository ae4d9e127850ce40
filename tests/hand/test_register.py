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
# give the twin's current to a few percent (2.4 to 4.9 percent over the bench on 24bfddb), with the
# stack nets of the NAND gates and keepers left to settle. At tt XMPP and XMPD each draw at least 23
# percent of it in every state, so 10 percent still catches a missing output device.
def test_twin_leakage_in_its_worst_state_against_devices(leakage, work):
    currents = {state: value(leakage, f"{TWIN}_{state}_na") for state in REGISTER_STATES}
    state = max(currents, key=currents.get)
    assert value(leakage, f"{TWIN}_worst_na") == pytest.approx(currents[state], rel=1e-5)

    levels = hand.twin_levels(*hand.stored_and_clock(state))
    alone = hand.devices_at_bias(TWIN, hand.schematic_devices(TWIN), levels, TWIN_OUTPUT, CORNER,
                                 work / f"twin_{state}")
    within(currents[state], (alone["output"] + alone["core"]) * 1e9, 0.10, f"{TWIN} in state {state}")


# ROW CURRENTS

# The register rows hold their four registers in these states from the left, and their fillers draw
# nothing, so a row draws the sum of the four states of the leakage bench. A register left out of the
# row or counted twice moves the sum by more than a fifth.
ROW_STATES = ("q0clk1", "q1clk1", "q0clk0", "q1clk0")
ROWS = {"sf_dfrbp_4": "sf_row_dfrbp_4", "sf_dfrbp_4_cmos": "sf_row_dfrbp_4_cmos"}


def row_currents(corner):
    log = hand.RUNS / "rows" / corner / "run.log"
    if not log.is_file():
        raise hand.HandError(f"{log} is missing; run `signoff run signoff/sfcells.toml` first")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    orders = [line[1:].replace(" ", "").split(",") for line in lines if line.startswith("* sf_row_")]
    currents = []
    for line in lines:
        if line.startswith("idd_ua"):
            currents.append(float(line.split("=", 1)[1]))
    if len(orders) != 1 or len(orders[0]) != len(currents):
        raise hand.HandError(f"{log}: {len(currents)} row currents against the order {orders}")
    return dict(zip(orders[0], currents))


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_register_row_current_against_its_four_states(leakage, cell):
    row = row_currents(CORNER)[ROWS[cell]] * 1e3
    states = sum(value(leakage, f"{cell}_{state}_na") for state in ROW_STATES)
    within(row, states, 0.05, f"standby current of {ROWS[cell]} (nA)")
