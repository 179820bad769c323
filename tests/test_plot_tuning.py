"""The tuning plot's figures and its checks on the runs it reads."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_tuning  # noqa: E402

FOUR = [0.25, 0.45, 0.55, 0.75]
SIX = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75]


def write_run(root, corner, points, lows, step=100.0):
    """A curves.json of straight bands, band b from lows[b] MHz at 0.25 vdd to lows[b] + step."""
    folder = root / "spec" / "osc" / corner
    folder.mkdir(parents=True)
    mhz = {str(b): [low + step * (p - 0.25) / 0.5 for p in points] for b, low in enumerate(lows)}
    (folder / "curves.json").write_text(json.dumps({"corner": corner, "vdd": 1.2, "points": points,
                                                    "mhz": mhz}))


def test_figures_known_answers():
    lows = [300.0, 370.0, 450.0, 520.0]
    got = {"points": FOUR, "mhz": {str(b): [low + 100.0 * (p - 0.25) / 0.5 for p in FOUR]
                                   for b, low in enumerate(lows)}}
    fmin, fmax, overlap = plot_tuning.figures(got)
    assert (fmin, fmax) == pytest.approx((300.0, 620.0))
    # overlaps of 30, 20 and 30 MHz in bands 100 MHz wide
    assert overlap == pytest.approx(20.0)


def test_table_of_both_views(tmp_path):
    write_run(tmp_path / "bare", "tt", SIX, [320.0, 400.0, 480.0, 560.0])
    write_run(tmp_path / "drawn", "tt", SIX, [288.0, 360.0, 432.0, 504.0], step=90.0)
    text = plot_tuning.table(tmp_path / "bare", tmp_path / "drawn", ("tt",))
    assert "| tt | 320.0 / 288.0 | 660.0 / 594.0 | 20.0 / 20.0 | 0.900 to 0.900 |" in text


def test_table_of_the_extracted_view_alone(tmp_path):
    write_run(tmp_path / "drawn", "tt", FOUR, [300.0, 370.0, 450.0, 520.0])
    assert "| tt | 300.0 | 620.0 | 20.0 |" in plot_tuning.table(None, tmp_path / "drawn", ("tt",))


def test_views_with_other_points_fail(tmp_path):
    write_run(tmp_path / "bare", "tt", SIX, [320.0, 400.0, 480.0, 560.0])
    write_run(tmp_path / "drawn", "tt", FOUR, [300.0, 370.0, 450.0, 520.0])
    with pytest.raises(SystemExit):
        plot_tuning.table(tmp_path / "bare", tmp_path / "drawn", ("tt",))


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path / "drawn", "tt", FOUR, [300.0, 370.0, 450.0, 520.0])
    with pytest.raises(SystemExit):
        plot_tuning.table(None, tmp_path / "drawn", ("tt", "ss"))


def test_garbled_curves_fail(tmp_path):
    write_run(tmp_path / "drawn", "tt", FOUR, [300.0, 370.0, 450.0, 520.0])
    path = tmp_path / "drawn" / "spec" / "osc" / "tt" / "curves.json"
    got = json.loads(path.read_text())
    got["mhz"]["2"] = got["mhz"]["2"][:3]
    path.write_text(json.dumps(got))
    with pytest.raises(SystemExit):
        plot_tuning.table(None, tmp_path / "drawn", ("tt",))
