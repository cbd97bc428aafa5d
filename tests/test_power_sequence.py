"""Power and pattern sequence tests against the decks' start content"""

import pathlib
import re

import pytest

from gaiter import stimulus

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def deck_text(deck):
    """A deck with its local includes expanded."""
    text = (BENCHES / deck).read_text()
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: deck_text(match.group(1)) if (BENCHES / match.group(1)).is_file() else match.group(0), text)


def start_content(deck):
    """Word contents that a deck's .ic lines set, from the node that each cell holds low."""
    text = deck_text(deck)
    words = {}
    seen = set()
    for word, bit, node in re.findall(r"v\(xdut\.xcell(\d+)_(\d+)\.(qb?)\)=0", text):
        word, bit = int(word), int(bit)
        assert (word, bit) not in seen, f"{deck}: cell {word}_{bit} is set twice"
        seen.add((word, bit))
        words[word] = words.get(word, 0) | (node == "qb") << bit
    assert len(seen) == stimulus.WORDS * stimulus.BITS, f"{deck}: {len(seen)} cells set, not every cell"
    return words


def test_power_sequence_alternates_writes_and_reads():
    cycles = stimulus.power_cycles()
    assert len(cycles) == 9
    assert not cycles[0].write
    assert [cycle.write for cycle in cycles[1:]] == [True, False] * 4


def test_power_reads_toggle_every_output():
    reads = stimulus.expected_reads(stimulus.power_cycles())
    assert len(reads) == 4
    for (_, _, before), (_, _, after) in zip(reads, reads[1:]):
        assert before ^ after == 0xFFFF


@pytest.mark.parametrize("deck, sequence", [("power.sp", stimulus.power_cycles), ("pattern.sp", stimulus.pattern_cycles)])
def test_every_write_flips_every_cell(deck, sequence):
    stored = start_content(deck)
    for cycle in sequence():
        if cycle.write:
            assert stored[cycle.address] ^ cycle.data == 0xFFFF, f"word {cycle.address}"
            stored[cycle.address] = cycle.data


def test_idle_read_differs_from_first_read_in_power():
    stored = start_content("power.sp")
    first = stimulus.expected_reads(stimulus.power_cycles())[0][2]
    assert stored[0] ^ first == 0xFFFF


def test_leak_deck_sets_every_cell():
    assert start_content("leak.sp") == {word: stimulus.checkerboard(word) for word in range(stimulus.WORDS)}
