"""The lock plot's step marks on a known state sequence."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_lock  # noqa: E402


def test_steps_start_a_cycle_before_their_first_sample():
    time = 0.02 * np.arange(2, 10)
    state = np.array([1, 1, 2, 2, 2, 3, 5, 6])
    starts, codes = zip(*plot_lock.steps(time, state))
    assert starts == pytest.approx([0.02, 0.06, 0.12, 0.14, 0.16])
    assert codes == (1, 2, 3, 5, 6)
    assert [code for _, code in plot_lock.steps(time, state[::-1])] == [6, 5, 3, 2, 1]


def test_steps_need_two_samples():
    with pytest.raises(IndexError):
        plot_lock.steps(np.array([0.02]), np.array([1]))
