"""How many analyses ngspice -b makes of a deck, read from its text.

tests/test_decks.py holds every bench deck to it, and tests/hand/test_hand.py holds every log of
a sign-off run to the count of its own deck.
"""
import re
from pathlib import Path

ANALYSES = {"ac", "dc", "disto", "noise", "op", "pss", "pz", "sens", "sp", "tf", "tran"}
THREADS = re.compile(r"set\s+num_threads\s*=\s*1", re.I)
LITERAL = re.compile(r"let\s+(\w+)\s*=\s*(\d+)\s*$", re.I)


class DeckError(Exception):
    pass


# COUNTING

def first_words(text):
    # The first line of a deck is its title.
    for line in text.splitlines()[1:]:
        line = line.strip()
        if line and line[0] not in "*+":
            yield line.split()[0].lower(), line


def repeat_count(line, lets):
    """The count of a repeat line: a number, or $&NAME of a vector let to a whole number."""
    words = line.split()
    if len(words) != 2:
        return None
    word = words[1]
    if word.isdigit():
        return int(word)
    if word.startswith("$&") and word[2:] in lets:
        return lets[word[2:]]
    return None


def simulations(text):
    """How many analyses ngspice -b makes of a deck, whether one thread is set before the first,
    and whether any of them lies inside a loop.

    ngspice -b carries out the .control block first and then every analysis line of the netlist,
    so those lines count once on their own and once more for each run in the block. An analysis
    inside foreach or repeat counts once for each pass, which is fixed by the loop's line; inside
    while, dowhile or if its count depends on the run, and the deck is refused.
    """
    netlist, commands, runs = 0, 0, 0
    threads, inside, looped = False, False, False
    blocks = []  # the passes of each open block, None where the run decides them
    lets = {}
    for word, line in first_words(text):
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            netlist += word[0] == "." and word[1:] in ANALYSES
        elif word == "foreach":
            blocks.append(len(line.split()) - 2)
        elif word == "repeat":
            blocks.append(repeat_count(line, lets))
        elif word in ("while", "dowhile", "if"):
            blocks.append(None)
        elif word == "end":
            if not blocks:
                raise DeckError("an end closes no block")
            blocks.pop()
        elif word in ANALYSES or word == "run":
            if None in blocks:
                raise DeckError(f"{word} inside a while loop, a repeat without a fixed count or a condition, "
                                f"which cannot be counted")
            if not threads:
                raise DeckError(f"{word} comes before set num_threads=1")
            passes = 1
            for count in blocks:
                passes *= count
            looped = looped or bool(blocks)
            runs += passes * (word == "run")
            commands += passes * (word != "run")
        elif THREADS.fullmatch(line):
            threads = True
        else:
            literal = LITERAL.fullmatch(line)
            if literal:
                lets[literal.group(1)] = int(literal.group(2))
    if blocks:
        raise DeckError("a block of the .control section is not closed")
    return netlist * (1 + runs) + commands, threads, looped


def check_deck(path):
    """The number of analyses of a bench deck: one, or for a search, one a pass of its loop and none
    from its netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error
    count, threads, looped = simulations(text)
    if not threads:
        raise DeckError(f"{Path(path).name} does not set num_threads=1 in its .control block")
    if looped:
        netlist_only = re.sub(r"(?ims)^\.control$.*?^\.endc$", "", text)
        if simulations(netlist_only)[0]:
            raise DeckError(f"{Path(path).name} searches in a loop and analyses its netlist as well")
        if count < 1:
            raise DeckError(f"{Path(path).name} simulates {count} times under ngspice -b")
        return count
    if count != 1:
        raise DeckError(f"{Path(path).name} simulates {count} times under ngspice -b, not once")
    return count
