"""Test of the replay of a recorded start-up into the RTL."""

import pytest

from benches import linearity
from model import algorithm

CYCLES = 214


def record(cmp_bits):
    """Pin lines: reset for three cycles, RANGE 0, CODE 128, then the given CMP a cycle."""
    lines = []
    for k in range(CYCLES):
        rst_n = "0" if k < 3 else "1"
        lines.append(rst_n + "0" + "10000000" + str(cmp_bits(k)) + "0000")
    return lines


def test_replay_gives_the_model_weights_and_words(tmp_path):
    # CMP held at 0: every trial on ON is kept in search A and dropped in search B
    weights, words = linearity.replay_rtl(tmp_path, record(lambda k: 0))
    expected = algorithm.startup(lambda dp, dn: 0).weights
    assert weights == list(expected)
    for code in (0, 1, 127, 128, 200, 255):
        assert words[code] == algorithm.map_code(code, expected)


def test_replay_follows_the_comparator(tmp_path):
    # constant decisions cancel in the average; a pattern does not
    ones, _ = linearity.replay_rtl(tmp_path, record(lambda k: 1))
    zeros, _ = linearity.replay_rtl(tmp_path, record(lambda k: 0))
    pattern, _ = linearity.replay_rtl(tmp_path, record(lambda k: int(k % 3 == 0)))
    assert ones == list(algorithm.startup(lambda dp, dn: 1).weights)
    assert ones == zeros
    assert pattern != zeros


def test_garbled_record_fails(tmp_path):
    lines = record(lambda k: 0)
    lines[10] = "01x0000000000000"
    with pytest.raises(SystemExit):
        linearity.replay_rtl(tmp_path, lines)
