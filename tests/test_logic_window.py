"""The logic bench's judges of the window monitor's cases."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from harness import cosim  # noqa: E402
import logic  # noqa: E402


def result(window=0, warn=0, warn_up=(), lock_up=(20.5,), lock_down=(), lock=1, lol=0, cal_fail=0, retries=0,
           oe_down=()):
    return {"reads": {"9": [window]} if window is not None else {}, "warn": warn, "lock": lock, "lol": lol,
            "cal_fail": cal_fail, "retries": retries,
            "trace": {"warn_up": list(warn_up), "lock_up": list(lock_up), "lock_down": list(lock_down)},
            "gate": {"up": list(lock_up), "down": list(oe_down)}}


def test_a_quiet_lock_passes_and_any_trip_misses():
    assert logic.quiet(result()) is None
    assert logic.quiet(result(window=0b10)) is not None
    assert logic.quiet(result(warn=1)) is not None
    assert logic.quiet(result(warn_up=(30.0,))) is not None


def test_the_live_levels_are_not_window_bits():
    # bits 2 and 3 hold the synchronised lo and hi, which a quiet lock may show for a few cycles
    assert logic.window_bits(result(window=0b1100)) == 0
    assert logic.quiet(result(window=0b1000)) is None


def test_an_unread_window_register_fails():
    with pytest.raises(cosim.CosimFailed):
        logic.quiet(result(window=None))


@pytest.mark.parametrize("bits, other", [(0b10, 0b01), (0b01, 0b10)])
def test_a_trip_on_the_expected_side_passes_either_side(bits, other):
    assert logic.tripped(result(window=bits, warn=1, warn_up=(43.3,)), bits) is None
    assert logic.tripped(result(window=other, warn=1, warn_up=(43.3,)), bits) is not None
    assert logic.tripped(result(window=bits, warn=0, warn_up=(43.3,)), bits) is not None


def test_stayed_locked_misses_a_restart_a_loss_or_a_gap_in_oe():
    assert logic.stayed_locked(result()) is None
    assert logic.stayed_locked(result(retries=1)) is not None
    assert logic.stayed_locked(result(lol=1)) is not None
    assert logic.stayed_locked(result(oe_down=(40.0,))) is not None
    assert logic.stayed_locked(result(lock_up=(20.5, 60.0), lock_down=(43.3,))) is not None


def retrack(**changes):
    base = dict(window=0b10, warn=1, warn_up=(43.32,), lock_up=(20.54, 60.88), lock_down=(43.34,), retries=1,
                oe_down=(43.32,))
    base.update(changes)
    return result(**base)


def test_a_retrack_before_any_loss_passes():
    assert logic.retracked(retrack()) is None


@pytest.mark.parametrize("changes", [{"lol": 1}, {"retries": 0}, {"retries": 2}, {"warn_up": (43.36,)},
                                     {"lock_up": (20.54,), "oe_down": ()}, {"window": 0b01}])
def test_a_retrack_without_its_count_or_after_a_loss_misses(changes):
    assert logic.retracked(retrack(**changes)) is not None


def test_resting_on_a_tap_must_fail_after_four_locks():
    ups = (21.56, 44.36, 67.16, 89.96)
    assert logic.resting_failed(result(warn=1, lock=0, cal_fail=1, lock_up=ups, lock_down=ups)) is None
    assert logic.resting_failed(result(warn=1, lock=0, cal_fail=1, lock_up=ups[:2], lock_down=ups[:2])) is not None
    assert logic.resting_failed(result(warn=1, lock=0, cal_fail=1, lol=1, lock_up=ups, lock_down=ups)) is not None
    assert logic.resting_failed(result(warn=1, lock=1, cal_fail=0, lock_up=ups, lock_down=ups[:3])) is not None
