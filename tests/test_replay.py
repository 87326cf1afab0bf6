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
    weights, words, trials = linearity.replay_rtl(tmp_path, record(lambda k: 0))
    expected = algorithm.startup(lambda dp, dn: 0).weights
    assert weights == list(expected)
    for code in (0, 1, 127, 128, 200, 255):
        assert words[code] == algorithm.map_code(code, expected)

    # the trials are the reference's search words, with the CMP that each one read
    reference = algorithm.startup(lambda dp, dn: 0)
    assert [(dp, dn) for dp, dn, _ in trials] == reference.trace
    assert all(cmp == 0 for _, _, cmp in trials)


def test_trials_carry_the_decision_of_their_own_word():
    pattern = [int(k % 3 == 0) for k in range(200)]
    decisions = iter(pattern)
    run = algorithm.startup(lambda dp, dn: next(decisions))
    count = len(run.trace)
    edges = [(0, 0, 1)] * 5 + [(dp, dn, cmp) for (dp, dn), cmp in zip(run.trace, pattern)] + [(0x1555, 0x0AAA, 0)] * 4
    trials = linearity.search_trials(edges, run.weights)
    assert [cmp for _, _, cmp in trials] == pattern[:count]

    # CMP taken one edge late no longer gives the stored weights
    late = edges[:5] + [(dp, dn, edges[k + 1][2]) for k, (dp, dn, _) in enumerate(edges[5:-1], start=5)] + edges[-1:]
    with pytest.raises(SystemExit):
        linearity.search_trials(late, run.weights)


def test_replay_follows_the_comparator(tmp_path):
    # constant decisions cancel in the average; a pattern does not
    ones, _, _ = linearity.replay_rtl(tmp_path, record(lambda k: 1))
    zeros, _, _ = linearity.replay_rtl(tmp_path, record(lambda k: 0))
    pattern, _, _ = linearity.replay_rtl(tmp_path, record(lambda k: int(k % 3 == 0)))
    assert ones == list(algorithm.startup(lambda dp, dn: 1).weights)
    assert ones == zeros
    assert pattern != zeros


def test_garbled_record_fails(tmp_path):
    lines = record(lambda k: 0)
    lines[10] = "01x0000000000000"
    with pytest.raises(SystemExit):
        linearity.replay_rtl(tmp_path, lines)
