import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TWICE = CASES / "deck_runs_twice.sp"
ANALYSES = {"ac", "dc", "disto", "noise", "op", "pss", "pz", "sens", "sp", "tf", "tran"}
BLOCKS = {"foreach", "repeat", "while", "dowhile", "if"}  # each closed by end
THREADS = re.compile(r"set\s+num_threads\s*=\s*1", re.I)


class DeckError(Exception):
    pass


# COUNTING

def first_words(text):
    # The first line of a deck is its title.
    for line in text.splitlines()[1:]:
        line = line.strip()
        if line and line[0] not in "*+":
            yield line.split()[0].lower(), line


def simulations(text):
    """How many analyses ngspice -b makes of a deck, and whether one thread is set before the first.

    ngspice -b carries out the .control block first and then every analysis line of the netlist,
    so those lines count once on their own and once more for each run in the block.
    """
    netlist, commands, runs = 0, 0, 0
    threads, inside, depth = False, False, 0
    for word, line in first_words(text):
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            netlist += word[0] == "." and word[1:] in ANALYSES
        elif word in BLOCKS:
            depth += 1
        elif word == "end":
            depth -= 1
        elif word in ANALYSES or word == "run":
            if depth:
                raise DeckError(f"{word} inside a loop or condition, which cannot be counted")
            if not threads:
                raise DeckError(f"{word} comes before set num_threads=1")
            runs += word == "run"
            commands += word != "run"
        elif THREADS.fullmatch(line):
            threads = True
    return netlist * (1 + runs) + commands, threads


def check_deck(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error
    count, threads = simulations(text)
    if count != 1:
        raise DeckError(f"{Path(path).name} simulates {count} times under ngspice -b, not once")
    if not threads:
        raise DeckError(f"{Path(path).name} does not set num_threads=1 in its .control block")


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


# BENCH DECKS

@pytest.mark.parametrize("deck", bench_decks(), ids=lambda path: path.name)
def test_bench_deck_simulates_once_on_one_thread(deck):
    check_deck(deck)


def test_every_bench_deck_is_counted():
    names = {path.name for path in bench_decks()}
    assert {"delay.sp", "ring.sp", "levels.sp", "leakage.sp", "frame.sp", "rows.sp"} <= names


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


def test_analysis_in_a_loop_fails():
    text = variant(["set num_threads=1", "foreach load 1p 2p", "alter c1 $load", "op", "end"], "")
    with pytest.raises(DeckError, match="loop"):
        simulations(text)


# THE RULE AGAINST NGSPICE

@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_count_agrees_with_ngspice(tmp_path, name):
    text, count = VARIANTS[name]
    assert simulations(text)[0] == count

    # ngspice prints the number of data rows once at the end of every analysis.
    (tmp_path / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("No. of Data Rows") == count
