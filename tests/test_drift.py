"""The drift bench's margin and the blend of two parameter sets."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model.params import ParameterError, blend, load  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "params_synthetic.json"


def test_margin_of_one_level_from_the_nearer_edge():
    # 0.40 vdd lies 15% of vdd above the lower edge and 35% below the upper one
    assert drift.margin_pct([0.40]) == pytest.approx(15.0)
    assert drift.margin_pct([0.70]) == pytest.approx(5.0)


@pytest.mark.parametrize("levels", [[0.52, 0.31, 0.72], [0.72, 0.31, 0.52]])
def test_margin_takes_the_worst_level_in_either_order(levels):
    assert drift.margin_pct(levels) == pytest.approx(3.0)


@pytest.mark.parametrize("levels, expected", [([0.5, 0.80], -5.0), ([0.22, 0.5], -3.0)])
def test_a_level_outside_the_window_gives_a_negative_margin(levels, expected):
    assert drift.margin_pct(levels) == pytest.approx(expected)


@pytest.mark.parametrize("levels", [[], [0.5, math.nan], [0.5, None], [0.5, "0.6"]])
def test_no_or_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        drift.margin_pct(levels)


def test_a_missing_set_fails():
    with pytest.raises(ng.SimulationFailed, match="params_nokit_cold.json"):
        drift.sets("nokit")


def test_blend_midpoint():
    a = load(SYNTHETIC)
    b = replace(a, vco_freq=1.2 * a.vco_freq, temp=125.0, c1=2 * a.c1)
    middle = blend(a, b, 0.5)
    assert np.allclose(middle.vco_freq, 1.1 * a.vco_freq)
    assert middle.c1 == pytest.approx(1.5 * a.c1)
    assert middle.temp == pytest.approx(0.5 * (a.temp + 125.0))
    assert float(middle.frequency(0.6, 1)) == pytest.approx(1.1 * float(a.frequency(0.6, 1)))
    assert blend(a, b, 0.0) is a and blend(a, b, 1.0) is b


def test_blend_refuses_unequal_grids_and_fractions_outside():
    a = load(SYNTHETIC)
    b = replace(a, vco_vctrl=a.vco_vctrl[:-1], vco_freq=a.vco_freq[:, :-1])
    with pytest.raises(ParameterError, match="vco_vctrl"):
        blend(a, b, 0.5)
    with pytest.raises(ParameterError, match="outside"):
        blend(a, a, 1.5)


def test_lock_level_inside_and_past_the_measured_curve():
    # band 1 of the synthetic set: 460 MHz/V through 500 MHz at 0.6 V, measured from 0.3 to 0.9 V
    p = load(SYNTHETIC)
    assert drift.lock_level(p, 1, 12) == (pytest.approx((0.6 + 100 / 460) / 1.2), False)
    assert drift.lock_level(p, 1, 13) == (pytest.approx((0.6 + 150 / 460) / 1.2), True)
    assert drift.lock_level(p, 1, 6) == (pytest.approx((0.6 - 200 / 460) / 1.2), True)


def test_a_garbled_set_fails(tmp_path, monkeypatch):
    (tmp_path / "params_nokit_cold.json").write_text("{\"format\": ")
    (tmp_path / "params_nokit_hot.json").write_text(SYNTHETIC.read_text())
    monkeypatch.setattr(drift.logic, "CASES", tmp_path)
    with pytest.raises(ng.SimulationFailed, match="not valid JSON"):
        drift.sets("nokit")
