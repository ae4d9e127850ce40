import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TWICE = CASES / "deck_runs_twice.sp"
sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckcount import DeckError, check_deck, simulations  # noqa: E402


def bench_decks():
    config = tomllib.loads((ROOT / "signoff" / "sfcells.toml").read_text())
    named = {ROOT / bench["deck"] for bench in config.get("bench", []) if "deck" in bench}
    return sorted(named | set((ROOT / "benches").glob("*.sp")))


def variant(control, analyses=".tran 10p 10n"):
    """The case deck with another .control block (None for none) and other analysis lines."""
    text = TWICE.read_text().replace(".tran 10p 10n", analyses)
    block = "" if control is None else "\n".join([".control", *control, ".endc", ""])
    return re.sub(r"(?ms)^\.control$.*?^\.endc\n", lambda _: block, text)


# Each deck with the number of analyses that ngspice -b makes of it.
VARIANTS = {
    "tran_and_run": (variant(["set num_threads=1", "run"]), 2),
    "tran_alone": (variant(["set num_threads=1"]), 1),
    "tran_in_control": (variant(["set num_threads=1", "tran 10p 10n"], ""), 1),
    "tran_in_both": (variant(["set num_threads=1", "tran 10p 10n"]), 2),
    "op_and_tran": (variant(["set num_threads=1"], ".op\n.tran 10p 10n"), 2),
    "op_and_tran_and_run": (variant(["set num_threads=1", "run"], ".op\n.tran 10p 10n"), 4),
    "op_twice_in_control": (variant(["set num_threads=1", "op", "op"], ""), 2),
    "tran_and_op_in_control": (variant(["set num_threads=1", "op"]), 2),
    "no_analysis": (variant(["set num_threads=1"], ""), 0),
}

# Searches: an analysis in a loop with a fixed count, and no analysis of the netlist.
LOOPS = {
    "op_in_foreach": (variant(["set num_threads=1", "foreach load 1p 2p 3p", "alter c1 $load", "op", "end"], ""), 3),
    "op_in_repeat": (variant(["set num_threads=1", "let steps = 2", "repeat $&steps", "op", "end"], ""), 2),
    "op_in_nested_loops": (variant(["set num_threads=1", "repeat 2", "foreach load 1p 2p", "alter c1 $load",
                                    "op", "end", "end"], ""), 4),
}


# BENCH DECKS

@pytest.mark.parametrize("deck", bench_decks(), ids=lambda path: path.name)
def test_bench_deck_simulates_once_on_one_thread(deck):
    check_deck(deck)


def test_every_bench_deck_is_counted():
    names = {path.name for path in bench_decks()}
    assert {"delay.sp", "ring.sp", "levels.sp", "leakage.sp", "frame.sp", "rows.sp", "clk2q.sp", "falling.sp",
            "hazard.sp", "setup.sp"} <= names


@pytest.mark.parametrize("deck, count", [("hazard.sp", 16), ("setup.sp", 10), ("clk2q.sp", 1)])
def test_search_decks_count_their_passes(deck, count):
    assert check_deck(ROOT / "benches" / deck) == count


# REFUSED DECKS

def test_deck_with_tran_and_run_fails():
    with pytest.raises(DeckError, match="simulates 2 times"):
        check_deck(TWICE)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read"):
        check_deck(tmp_path / "nodeck.sp")


@pytest.mark.parametrize("name", [name for name, (_, count) in VARIANTS.items() if count != 1])
def test_deck_that_does_not_simulate_once_fails(tmp_path, name):
    path = tmp_path / f"{name}.sp"
    path.write_text(VARIANTS[name][0])
    with pytest.raises(DeckError, match="simulates"):
        check_deck(path)


def test_deck_without_one_thread_fails(tmp_path):
    path = tmp_path / "threads.sp"
    path.write_text(variant(None))
    with pytest.raises(DeckError, match="num_threads"):
        check_deck(path)
    path.write_text(variant(["op", "set num_threads=1"], ""))
    with pytest.raises(DeckError, match="before set num_threads"):
        check_deck(path)


@pytest.mark.parametrize("control", [
    ["set num_threads=1", "let n = 0", "while n < 2", "op", "let n = n + 1", "end"],
    ["set num_threads=1", "repeat", "op", "end"],
    ["set num_threads=1", "let steps = count", "repeat $&steps", "op", "end"],
    ["set num_threads=1", "if 1", "op", "end"],
])
def test_analysis_whose_count_the_run_decides_fails(control):
    with pytest.raises(DeckError, match="cannot be counted"):
        simulations(variant(control, ""))


def test_search_that_also_analyses_its_netlist_fails(tmp_path):
    path = tmp_path / "both.sp"
    path.write_text(variant(["set num_threads=1", "repeat 2", "op", "end"]))
    with pytest.raises(DeckError, match="analyses its netlist as well"):
        check_deck(path)


def test_unclosed_or_stray_block_fails():
    with pytest.raises(DeckError, match="not closed"):
        simulations(variant(["set num_threads=1", "repeat 2", "op"], ""))
    with pytest.raises(DeckError, match="closes no block"):
        simulations(variant(["set num_threads=1", "op", "end"], ""))


@pytest.mark.parametrize("name", sorted(LOOPS))
def test_search_deck_is_counted(tmp_path, name):
    path = tmp_path / f"{name}.sp"
    path.write_text(LOOPS[name][0])
    assert check_deck(path) == LOOPS[name][1]


# THE RULE AGAINST NGSPICE

@pytest.mark.parametrize("name", sorted(VARIANTS | LOOPS))
def test_count_agrees_with_ngspice(tmp_path, name):
    text, count = (VARIANTS | LOOPS)[name]
    assert simulations(text)[0] == count

    # ngspice prints the number of data rows once at the end of every analysis.
    (tmp_path / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("No. of Data Rows") == count
