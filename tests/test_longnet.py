import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import sfkit  # noqa: E402

DECK = ROOT / "benches" / "delay.sp"
LENGTH_UM = 2000.0
WIDTH_UM = 0.5
SEGMENTS = 20
FAR_LOAD = 0.2e-12
TOLERANCE = 0.01

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


# DECK

def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise ValueError(f"{word!r} is not a plain number")
    return float(match.group(1)) * SUFFIX[(match.group(2) or "").lower()]


def deck_params(text):
    params = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith(".param"):
            continue
        for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            params[name.lower()] = word
    return params


def deck_value(params, name):
    if name not in params:
        pytest.fail(f"{DECK.name} has no .param {name}")
    try:
        return spice_number(params[name])
    except ValueError as error:
        pytest.fail(f"{DECK.name}: .param {name}: {error}")


def subcircuit(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(words)
    pytest.fail(f"{DECK.name} has no complete subcircuit {name}")


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


# KIT VALUES

def kit_segment():
    length = LENGTH_UM / SEGMENTS
    area, edge = sfkit.wire_capacitance("Metal4")  # pF/um2 and pF/um
    resistance = sfkit.sheet_resistance("Metal4") * length / WIDTH_UM
    capacitance = (area * WIDTH_UM + 2 * edge) * length * 1e-12
    return resistance, capacitance


def close(value, reference):
    # Compare ratios only. pytest.approx would also allow 1e-12 absolute, a whole segment's farads.
    return abs(value / reference - 1) <= TOLERANCE


def test_segment_resistance_follows_the_kit(deck):
    resistance, _ = kit_segment()
    value = deck_value(deck_params(deck), "rseg")
    assert close(value, resistance), f"rseg is {value:g} ohm, the kit gives {resistance:g} ohm"


def test_segment_capacitance_follows_the_kit(deck):
    _, capacitance = kit_segment()
    value = deck_value(deck_params(deck), "cseg")
    assert close(value, capacitance), f"cseg is {value:g} F, the kit gives {capacitance:g} F"


def test_line_has_its_segments_and_far_load(deck):
    segments = [words for words in subcircuit(deck, "m4line") if words[-1:] == ["m4seg"]]
    assert len(segments) == SEGMENTS
    assert close(deck_value(deck_params(deck), "cfar"), FAR_LOAD)


@pytest.mark.parametrize("value, ok", [(9.447e-15 * 1.0099, True), (9.447e-15 * 1.0101, False),
                                       (9.447e-15 * 0.9899, False)])
def test_one_percent_holds_for_femtofarads(value, ok):
    assert close(value, 9.447e-15) == ok


# READER

@pytest.mark.parametrize("word, value", [("20.6", 20.6), ("9.447f", 9.447e-15), ("0.2p", 2e-13),
                                         ("1Meg", 1e6), ("2.5e-3", 2.5e-3)])
def test_spice_numbers(word, value):
    assert spice_number(word) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("word", ["{rsq*200}", "'0.103*200'", "abc", ""])
def test_expressions_are_not_numbers(word):
    with pytest.raises(ValueError):
        spice_number(word)
