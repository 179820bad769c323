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


@pytest.mark.parametrize("modulus", [8, 12])
@pytest.mark.parametrize("latency", [1, 6])
def test_run_holds_the_counted_periods(modulus, latency):
    ck = np.arange(1, div.run_cycles(modulus) + 1, dtype=float)   # ck edges of one run, in ck periods
    fb = ck[latency - 1::modulus] + 0.1                            # first fb edge after `latency` ck edges
    fb = fb[fb <= ck[-1]]
    assert len(fb) >= div.SKIP_PERIODS + div.MIN_PERIODS + 1
    assert div.counts_per_period(ck, fb[div.SKIP_PERIODS:]) == [modulus] * (len(fb) - 1 - div.SKIP_PERIODS)


def test_run_is_short_for_a_modulus_one_too_long():
    ck = np.arange(1, div.run_cycles(8) + 1, dtype=float)
    fb = ck[5::9] + 0.1
    assert len(fb[fb <= ck[-1]]) < div.SKIP_PERIODS + div.MIN_PERIODS + 1
