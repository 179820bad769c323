"""The drift bench's margin, loops after the drift, trip margin and the blend of two parameter sets."""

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
from model.smallsignal import SampledLoop, loop_at  # noqa: E402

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


def test_loop_after_at_a_level_inside_the_curve_is_the_sampled_loop():
    p = load(SYNTHETIC)
    expected = loop_at(p, 1, 3, 1, 12).figures()
    assert drift.loop_after(p, 1, 3, 1, 12) == (pytest.approx(expected.f3db / 1e6), pytest.approx(expected.pm))


def test_loop_after_past_the_curve_takes_the_end_slope():
    # N = 13 lies past band 1's measured top, at 0.6 + 150 / 460 V: the gain is the end slope and the
    # pump's currents their end values
    p = load(SYNTHETIC)
    vctrl = 0.6 + 150 / 460
    loop = SampledLoop(icp=p.icp(vctrl, 3), r=float(p.r[1]), c1=p.c1, c2=p.c2, kvco=p.rings[1].slope_ends[1], n=13,
                       fref=p.fref, gain=p.pfd_gain, delay=p.div_delay).figures()
    assert drift.loop_after(p, 1, 3, 1, 13) == (pytest.approx(loop.f3db / 1e6), pytest.approx(loop.pm))


def test_loop_after_with_no_level_between_the_rails_is_zero():
    p = load(SYNTHETIC)
    assert drift.lock_level(p, 1, 20)[0] > 1.0
    assert drift.loop_after(p, 1, 3, 1, 20) == (0.0, 0.0)


@pytest.mark.parametrize("loops", [[(2.1, 61.0), (1.4, 63.0), (2.7, 57.5)], [(2.7, 57.5), (1.4, 63.0), (2.1, 61.0)]])
def test_loop_extremes_in_either_order(loops):
    assert drift.loop_extremes(loops) == (1.4, 2.7, 57.5)


@pytest.mark.parametrize("loops", [[], [(2.0, math.nan)], [(2.0,)], [(2.0, None)], [(True, 60.0)], ["2.0, 60"]])
def test_no_or_garbled_loops_fail(loops):
    with pytest.raises(ValueError):
        drift.loop_extremes(loops)


def test_trip_margin_from_the_first_trip_to_the_first_loss():
    # 44.5 us to 53.2 us is 435 cycles of 20 ns; later trips and losses do not count
    assert drift.trip_margin_cycles([44.5, 70.0], [53.2, 80.0]) == 435


def test_a_trip_after_the_loss_is_negative_and_none_is_zero():
    assert drift.trip_margin_cycles([53.3], [53.2]) == -5
    assert drift.trip_margin_cycles([], [53.2]) == 0


@pytest.mark.parametrize("trips, losses", [([44.5], []), ([math.nan], [53.2]), (["44.5"], [53.2]), ([44.5], [None])])
def test_no_loss_or_garbled_times_fail(trips, losses):
    with pytest.raises(ValueError):
        drift.trip_margin_cycles(trips, losses)


def retrack_result(warn_up=(44.5,), lock_down=(44.52,), lock_up=(20.46, 62.0), lol=0, lock=1, cal_fail=0):
    ups = list(lock_up)
    return {"trace": {"warn_up": list(warn_up), "lock_down": list(lock_down), "lock_up": ups}, "lol": lol, "lock": lock,
            "cal_fail": cal_fail, "oe": lock,
            "gate": {"wrong": 0, "with_cal_or_pd": 0, "up": ups, "down": list(lock_down)[:len(ups) - 1]}}


def test_a_retrack_before_the_loss_and_a_relock_pass():
    assert drift.retrack_miss(retrack_result()) is None


@pytest.mark.parametrize("changes", [{"warn_up": ()}, {"warn_up": (45.0,)}, {"lol": 1}, {"lock_up": (20.46,)},
                                     {"lock": 0}, {"cal_fail": 1}])
def test_a_late_trip_a_loss_or_no_relock_misses(changes):
    assert drift.retrack_miss(retrack_result(**changes)) is not None
