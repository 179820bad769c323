"""The sampled loop against closed forms."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import load  # noqa: E402
from model.smallsignal import SampledLoop, loop_at, operating_point  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

ICP = 24e-6
C1 = 60e-12
C2 = 3.75e-12
KVCO_N = 46e6
FREF = 50e6


def type_two(icp, r, c1, kvco_n):
    """The continuous type-II loop (C2 = 0): natural frequency, damping, fc, f3db, PM and overshoot."""
    gain = icp * kvco_n
    wn = math.sqrt(gain / c1)
    zeta = 0.5 * r * math.sqrt(gain * c1)
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    pm = math.degrees(math.atan(2 * zeta * wc / wn))
    overshoot = math.exp(-2 * zeta * math.acos(zeta) / math.sqrt(1 - zeta ** 2)) if zeta < 1 else None
    return {"zeta": zeta, "fc": wc / (2 * math.pi), "f3db": w3 / (2 * math.pi), "pm": pm, "overshoot": overshoot}


@pytest.mark.parametrize("r", [8.0e3, 4.0e3, 2.2e3])
def test_continuous_limit_bandwidth_and_margin(r):
    # C2 -> 0 and fref 100x the design's: the sampled loop becomes the continuous type-II loop.
    expected = type_two(ICP, r, C1, KVCO_N)
    figures = SampledLoop(ICP, r, C1, C1 * 1e-7, KVCO_N, 1, 5e9).figures()
    assert figures.stable
    assert figures.f3db == pytest.approx(expected["f3db"], rel=3e-3)
    assert figures.fc == pytest.approx(expected["fc"], rel=3e-3)
    assert figures.pm == pytest.approx(expected["pm"], abs=0.2)


@pytest.mark.parametrize("r", [4.0e3, 2.75e3])
def test_continuous_limit_step_overshoot(r):
    expected = type_two(ICP, r, C1, KVCO_N)
    assert expected["zeta"] < 1
    loop = SampledLoop(ICP, r, C1, C1 * 1e-7, KVCO_N, 1, 5e9)
    response = loop.step_response(40000)
    assert response[-1] == pytest.approx(1.0, abs=1e-3)
    assert response.max() - 1 == pytest.approx(expected["overshoot"], abs=2e-3)


def test_first_sample_is_the_charge_through_the_filter_integral():
    # A unit reference step gives a unit skew at edge 0; edge 0 itself is unmoved, and edge 1 moves by
    # gain Icp Kvco / (N fref) g(T - delay) with g(t) = (t + (tz - tp)(1 - exp(-t / tp))) / (C1 + C2).
    r, gain, delay, n = 8.0e3, 1.7, 150e-12, 10
    loop = SampledLoop(ICP, r, C1, C2, KVCO_N * n, n, FREF, gain, delay)
    ct = C1 + C2
    tz, tp = r * C1, r * C1 * C2 / ct
    t = 1 / FREF - delay
    g = (t + (tz - tp) * (1 - math.exp(-t / tp))) / ct
    response = loop.step_response(3)
    assert response[0] == 0.0
    assert response[1] == pytest.approx(gain * ICP * KVCO_N / FREF * g, rel=1e-9)


def test_design_point_figures():
    # Design point: 24 uA, 8.0 kOhm, 60 pF, 3.75 pF, Kvco/N = 46 MHz/V, 50 MHz. The continuous loop
    # gives fc 1.32 MHz, PM 62.7 deg, f3db 2.0 MHz; sampling moves them by about 1%, -0.5 deg, +2.5%.
    figures = SampledLoop(ICP, 8.0e3, C1, C2, KVCO_N, 1, FREF).figures()
    assert figures.stable
    assert figures.fc == pytest.approx(1.333e6, rel=2e-3)
    assert figures.pm == pytest.approx(62.23, abs=0.05)
    assert figures.f3db == pytest.approx(2.053e6, rel=2e-3)
    assert figures.peaking_db == pytest.approx(1.555, abs=0.01)


def test_closed_loop_is_one_at_dc_and_falls_past_f3db():
    loop = SampledLoop(ICP, 8.0e3, C1, C2, KVCO_N, 1, FREF)
    figures = loop.figures()
    low, at, high = np.abs(loop.closed_loop_response([1e3, figures.f3db, 2 * figures.f3db]))
    assert low == pytest.approx(1.0, abs=1e-4)
    assert at == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert high < 0.5
    assert abs(loop.open_loop_response(figures.fc)[0]) == pytest.approx(1.0, rel=1e-6)


def test_gain_scales_like_current():
    twice = SampledLoop(ICP, 8.0e3, C1, C2, KVCO_N, 1, FREF, gain=2.0).figures()
    doubled = SampledLoop(2 * ICP, 8.0e3, C1, C2, KVCO_N, 1, FREF).figures()
    assert twice.f3db == pytest.approx(doubled.f3db, rel=1e-9)
    assert twice.f3db > 1.5 * SampledLoop(ICP, 8.0e3, C1, C2, KVCO_N, 1, FREF).figures().f3db


def test_far_too_much_gain_is_unstable():
    assert not SampledLoop(ICP * 2000, 8.0e3, C1, C2, KVCO_N, 1, FREF).figures().stable


def test_loop_from_parameter_set():
    p = load(CASES / "params_synthetic.json")
    point = operating_point(p, 1, 2, 1, 10)
    assert point.vctrl == pytest.approx(0.6, abs=1e-9)
    assert point.kvco == pytest.approx(460e6, rel=1e-9)
    assert point.icp == pytest.approx(24e-6)
    from_set = loop_at(p, 1, 2, 1, 10).figures()
    plain = SampledLoop(24e-6, 8000.0, 60e-12, 3.75e-12, 460e6, 10, 50e6, 1.0, 150e-12).figures()
    assert from_set == plain
