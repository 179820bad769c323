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


def write_runs(folder, temps=None):
    import json
    for corner in ("tt", "ss", "ff"):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "tempco.json").write_text(json.dumps({
            "temps": temps or {"cold": -40, "room": 27, "hot": 125},
            "mhz": {"0": {"cold": 380.0, "room": 400.0, "hot": 420.0}}}))


def test_table_reads_each_corner(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import tempco_table
    write_runs(tmp_path)
    text = tempco_table.table(tmp_path)
    assert "| ss | 0 | 380.0 | 400.0 | 420.0 | -5.0 | +5.0 |" in text


def test_table_fails_on_a_missing_corner_or_other_temperatures(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import tempco_table
    with pytest.raises(SystemExit):
        tempco_table.table(tmp_path)
    write_runs(tmp_path / "other", {"cold": -20, "room": 27, "hot": 125})
    with pytest.raises(SystemExit):
        tempco_table.table(tmp_path / "other")
