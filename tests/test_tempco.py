"""The tempco bench's figures on known band frequencies."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tempco  # noqa: E402
from harness import measure  # noqa: E402


def bands(*triples):
    return {band: {"cold": c * 1e6, "room": r * 1e6, "hot": h * 1e6} for band, (c, r, h) in enumerate(triples)}


def test_known_changes():
    found = tempco.figures(bands((380, 400, 420), (600, 600, 600)))
    assert found["change_b0_cold_pct"] == pytest.approx(-5.0)
    assert found["change_b0_hot_pct"] == pytest.approx(5.0)
    assert found["f_b0_room_mhz"] == pytest.approx(400)
    assert found["tempco_pct"] == pytest.approx(5.0)


def test_worst_is_taken_in_either_order_and_sign():
    a = tempco.figures(bands((390, 400, 440), (570, 600, 610)))
    b = tempco.figures(bands((570, 600, 610), (390, 400, 440)))
    assert a["tempco_pct"] == pytest.approx(10.0) == b["tempco_pct"]
    c = tempco.figures(bands((500, 600, 610), (390, 400, 404)))
    assert c["tempco_pct"] == pytest.approx(100 / 6)


def test_missing_or_dead_band_fails():
    with pytest.raises(measure.MeasureError):
        tempco.figures({})
    with pytest.raises(measure.MeasureError):
        tempco.figures(bands((400, 0, 400)))
    with pytest.raises(KeyError):
        tempco.figures({0: {"cold": 1e8, "hot": 1e8}})
