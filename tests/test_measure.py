"""Loop measurements on synthetic edges."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure as m  # noqa: E402

FREF = 50e6
TREF = 1 / FREF


def square(time, period, delay=0.0, vdd=1.2, rise=50e-12):
    """A clock with linear edges of the given rise time, high for the first half period."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return vdd * (up - down)


def test_edges_interpolate_linear_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = square(t, 2e-9, delay=0.3e-9)
    rising = m.edges(t, v, 0.6)
    # Half the 50 ps ramp after each start of a period.
    assert np.allclose(rising, 0.3e-9 + 25e-12 + 2e-9 * np.arange(len(rising)), atol=1e-14)
    falling = m.edges(t, v, 0.6, rising=False)
    assert np.allclose(np.diff(falling), 2e-9)


def test_edges_between_coarse_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 1.2])
    assert m.edges(t, v, 0.6) == pytest.approx([1.5])
    assert len(m.edges(t, v, 0.6, rising=False)) == 0


def test_period_and_frequency_known():
    times = 1.7e-9 * np.arange(40) + 3e-9
    assert m.period(times) == pytest.approx(1.7e-9)
    assert m.frequency(times) == pytest.approx(1 / 1.7e-9)
    with pytest.raises(m.MeasureError):
        m.period(times[:2])


@pytest.mark.parametrize("skew", [-120e-12, -3e-12, 0.0, 7e-12, 250e-12])
def test_skew_value_and_sign(skew):
    ref = TREF * np.arange(30) + 5e-9
    fb = ref + skew
    _, found = m.skews(ref, fb)
    assert np.allclose(found, skew, atol=1e-15)
    # fb lagging ref reads positive.
    assert np.all(np.sign(found) == np.sign(skew))


def test_skew_picks_nearest_fb_edge_and_ignores_extra_edges():
    ref = TREF * np.arange(10) + 5e-9
    fb = np.concatenate([[1e-9], ref[3:] + 40e-12])  # fb starts late: ref edges 0..2 have none near
    with pytest.raises(m.MeasureError):
        m.skews(ref, fb)
    _, found = m.skews(ref[3:], fb)
    assert np.allclose(found, 40e-12)


def test_hold_spe_on_known_modulation():
    ref = TREF * np.arange(20)
    skew = 30e-12 + 4e-12 * np.sin(2 * np.pi * np.arange(20) / 7)
    assert m.hold(skew) == pytest.approx(skew.max() - skew.min())
    assert m.static_phase_error(skew) == pytest.approx(abs(skew.mean()))
    assert m.static_phase_error(-skew) == pytest.approx(abs(skew.mean()))
    assert m.last_cycles(ref, 5).tolist() == ref[-5:].tolist()
    with pytest.raises(m.MeasureError):
        m.last_cycles(ref, 21)


def test_ratio_of_known_frequencies():
    ref = TREF * np.arange(21)
    out = np.arange(0, 21 * 12 + 1) * TREF / 12.0 + 0.1e-9
    assert m.ratio(out, ref) == pytest.approx(12.0, rel=1e-9)
    out_off = np.arange(0, 260) * TREF / 11.9
    assert m.ratio(out_off, ref) == pytest.approx(11.9, rel=1e-9)


@pytest.mark.parametrize("beta", [1e-3, 1e-2, 0.05])
def test_spur_from_known_phase_modulation(beta):
    fout = 600e6
    n = np.arange(12 * 20)
    ideal = n / fout
    # Phase modulation phi(t) = beta sin(2 pi fref t): the edge moves by phi / (2 pi fout).
    times = ideal + beta * np.sin(2 * np.pi * FREF * ideal + 0.4) / (2 * np.pi * fout)
    assert m.phase_modulation(times, FREF) == pytest.approx(beta, rel=0.02)
    assert m.spur_dbc(times, FREF) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_spur_of_clean_clock_is_very_low():
    times = np.arange(240) / 600e6
    assert m.spur_dbc(times, FREF) < -150


def test_average_trapezoid():
    t = np.linspace(0, 1, 101)
    assert m.average(t, 2 * t, 0, 1) == pytest.approx(1.0)
    with pytest.raises(m.MeasureError):
        m.average(t, t, 2, 3)


def test_agreement_ignores_static_offset():
    """A static offset of 15 ps reads 0%, because each run is taken from its own skew before the step."""
    cycles = np.arange(95)
    before = 20
    model = np.where(cycles < before, 0.0, 300e-12 * np.exp(-(cycles - before) / 8.0) * np.cos((cycles - before) / 5.0))
    loop = model + 15e-12
    assert m.agreement(m.deviations(model, before), m.deviations(loop, before)) == pytest.approx(0.0, abs=1e-9)
    # A response 10% larger reads 10%.
    assert m.agreement(m.deviations(model, before), m.deviations(1.1 * model, before)) == pytest.approx(10.0, rel=1e-6)


def step_like(cycles=95, before=20):
    n = np.arange(cycles)
    return np.where(n < before, 0.0, -300e-12 * np.exp(-(n - before) / 8.0) * np.cos((n - before) / 5.0))


def test_agreement_of_a_scaled_response_in_both_orders():
    """A loop 25% larger than the model reads 25%; the other way round, 0.25 / 1.25 = 20%."""
    model = m.deviations(step_like(), 20)
    assert m.agreement(model, 1.25 * model) == pytest.approx(25.0, rel=1e-9)
    assert m.agreement(1.25 * model, model) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "flat", "missing"])
def test_agreement_fails_on_a_missing_or_garbled_response(garble):
    model = m.deviations(step_like(), 20)
    loop = model.copy()
    with pytest.raises(m.MeasureError):
        if garble == "short":
            m.agreement(model, loop[:-3])
        elif garble == "nan":
            loop[10] = np.nan
            m.agreement(model, loop)
        elif garble == "flat":
            m.agreement(np.zeros_like(model), loop)
        else:
            m.agreement(model, np.array([]))


def test_deviations_fail_on_a_garbled_skew_record():
    skew = step_like()
    skew[3] = np.inf
    with pytest.raises(m.MeasureError):
        m.deviations(skew, 20)
    with pytest.raises(m.MeasureError):
        m.deviations(step_like()[:20], 20)
