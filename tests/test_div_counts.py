"""The div bench's count of ck edges per fb period, on synthetic edges of known modulus."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402


@pytest.mark.parametrize("modulus", [8, 9, 10, 11, 12])
def test_counts_match_known_modulus(modulus):
    ck = 1e-9 * np.arange(200) + 0.3e-9
    fb = ck[5::modulus] + 0.05e-9   # one fb edge a little after every modulus-th ck edge
    counts = div.counts_per_period(ck, fb)
    assert counts == [modulus] * (len(fb) - 1)


def test_counts_show_a_short_period():
    ck = 1e-9 * np.arange(100)
    fb = ck[[2, 14, 25, 37]] + 0.1e-9    # periods of 12, 11 and 12 ck edges
    assert div.counts_per_period(ck, fb) == [12, 11, 12]


def test_edge_on_the_boundary_counts_once():
    ck = np.array([1.0, 2.0, 3.0, 4.0])
    fb = np.array([1.0, 3.0, 4.0])       # intervals (1, 3] and (3, 4]
    assert div.counts_per_period(ck, fb) == [2, 1]


def fb_for(sequence, ck, latency):
    """fb edges a little after the ck edges that end each count, the first after `latency` ck edges."""
    ends = latency - 1 + np.concatenate([[0], np.cumsum(sequence)])
    ends = ends[ends < len(ck)]
    return ck[ends] + 0.1


@pytest.mark.parametrize("index", range(len(div.SEQUENCES)))
@pytest.mark.parametrize("latency", [1, 6])
def test_run_holds_every_cycle_of_its_sequence(index, latency):
    sequence = div.SEQUENCES[index]
    ck = np.arange(1, div.run_cycles(sequence) + 1, dtype=float)   # ck edges of one run, in ck periods
    fb = fb_for(sequence, ck, latency)
    assert len(fb) >= len(sequence) + 1
    assert div.counts_per_period(ck, fb[:len(sequence) + 1]) == list(sequence)


def test_run_is_short_for_counts_one_too_long():
    sequence = div.SEQUENCES[0]
    ck = np.arange(1, div.run_cycles(sequence) + 1, dtype=float)
    fb = fb_for([n + 1 for n in sequence], ck, 6)
    assert len(fb) < len(sequence) + 1


def test_sequences_hold_every_modulus_and_jump_both_ways():
    repeats = {}
    assert len(div.SEQUENCES[0]) >= 20
    for sequence in div.SEQUENCES:
        _, held = div.judge(sequence, list(sequence))
        for modulus, found in held.items():
            repeats.setdefault(modulus, []).extend(found)
    assert all(len(repeats.get(n, [])) >= div.HOLD - 1 for n in div.MODULI)
    pairs = {(a, b) for sequence in div.SEQUENCES for a, b in zip(sequence, sequence[1:])}
    assert (7, 15) in pairs and (15, 7) in pairs


def test_judge_names_the_wrong_cycle_and_its_held_count():
    sequence = [9, 9, 9, 12, 7]
    wrong, held = div.judge(sequence, [9, 9, 8, 12, 7])
    assert wrong == [3]
    assert held == {9: [9, 8]}


def test_judge_reads_the_first_count_against_the_value_held_through_power_down():
    wrong, held = div.judge([15, 7], [7, 7])
    assert wrong == [1] and held == {}
