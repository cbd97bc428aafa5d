"""Pattern sequence against a behavioural array with decoder faults"""

import pytest

from gaiter import stimulus

ADDRESS_BITS = 4
WORDS = stimulus.WORDS


def decoder(fault=None, bit=None):
    """Map from address to the set of rows it opens: fault-free, or one address bit ignored or stuck."""
    opened = {}
    for address in range(WORDS):
        if fault is None:
            rows = {address}
        elif fault == "ignored":
            rows = {address, address ^ 1 << bit}
        elif fault == "stuck0":
            rows = {address & ~(1 << bit)}
        elif fault == "stuck1":
            rows = {address | 1 << bit}
        else:
            raise ValueError(fault)
        opened[address] = rows
    return opened


def run_array(cycles, opened):
    """Reads of an array behind the decoder: (cycle index, address, expected, outcome).

    The outcome is the word read when every opened row holds the same known word, else None
    (rows that disagree, or a row never written, make the read uncertain). Rows start unknown.
    """
    rows = [None] * WORDS
    expected = {index: data for index, _, data in stimulus.expected_reads(cycles)}
    results = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            for row in opened[cycle.address]:
                rows[row] = cycle.data
        elif index in expected:
            held = {rows[row] for row in opened[cycle.address]}
            outcome = held.pop() if len(held) == 1 else None
            results.append((index, cycle.address, expected[index], outcome))
    return results


def certainly_wrong(results):
    """Reads whose opened rows all agree on a word other than the expected one."""
    return [result for result in results if result[3] is not None and result[3] != result[2]]


def old_order():
    """The order before the march: every word written, every word read, then the same for the inverse."""
    cycles = [stimulus.Cycle(False, 0)]
    for inverse in (False, True):
        cycles += [stimulus.Cycle(True, word, stimulus.checkerboard(word, inverse)) for word in range(WORDS)]
        cycles += [stimulus.Cycle(False, word) for word in range(WORDS)]
    return cycles


FAULTS = [(fault, bit) for fault in ("ignored", "stuck0", "stuck1") for bit in range(ADDRESS_BITS)]


def test_march_order():
    cycles = stimulus.pattern_cycles()
    assert len(cycles) == 65
    assert cycles[0] == stimulus.Cycle(False, 0)
    writes = [stimulus.Cycle(True, word, stimulus.checkerboard(word)) for word in range(WORDS)]
    assert cycles[1:17] == writes
    for word in range(WORDS):
        assert cycles[17 + 2 * word] == stimulus.Cycle(False, word)
        assert cycles[18 + 2 * word] == stimulus.Cycle(True, word, stimulus.checkerboard(word, inverse=True))
    assert cycles[49:] == [stimulus.Cycle(False, word) for word in range(WORDS)]


def test_fault_free_array_reads_every_word_right():
    results = run_array(stimulus.pattern_cycles(), decoder())
    assert len(results) == 32
    assert all(outcome == data for _, _, data, outcome in results)


def test_models_open_the_rows_meant():
    assert decoder("ignored", 3)[2] == {2, 10}
    assert decoder("stuck0", 1)[7] == {5}
    assert decoder("stuck1", 0)[6] == {7}


@pytest.mark.parametrize("fault, bit", FAULTS)
def test_march_catches_every_single_bit_alias(fault, bit):
    wrong = certainly_wrong(run_array(stimulus.pattern_cycles(), decoder(fault, bit)))
    assert wrong, f"address bit {bit} {fault}: no read is certainly wrong"


def predecoder_copy():
    """The copy whose upper predecoder ignores addr3 where addr2 is low: words 0-3 and 8-11 each open two rows."""
    return {address: {address, address ^ 8} if not address & 4 else {address} for address in range(WORDS)}


@pytest.mark.parametrize("opened", [decoder("ignored", 3), predecoder_copy()], ids=["addr3_ignored", "predecoder_copy"])
def test_old_order_misses_the_ignored_top_bit(opened):
    """The old order reads nothing certainly wrong behind addr3 aliasing, and the march does."""
    assert not certainly_wrong(run_array(old_order(), decoder()))
    assert not certainly_wrong(run_array(old_order(), opened))
    assert certainly_wrong(run_array(stimulus.pattern_cycles(), opened))
