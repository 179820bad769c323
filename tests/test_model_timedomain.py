"""The cycle-by-cycle loop against the sampled loop and closed forms."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mash  # noqa: E402
from model.params import load  # noqa: E402
from model.smallsignal import loop_at  # noqa: E402
from model.timedomain import Loop, Window  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9
BAND, K, RT, S = 1, 2, 1, 2          # N = 10: lock at 0.6 V, 500 MHz, Kvco/N = 46 MHz/V
CODES = {"band": BAND, "k": K, "rt": RT, "s": S}


@pytest.fixture
def params():
    return load(CASES / "params_synthetic.json")


def run(loop, cycles, pd=0, cal=0, cs=4, ref_delay=0.0, **changes):
    controls = dict(CODES, **changes)
    skews, edges = [], []
    for _ in range(cycles):
        start = loop.time
        fb = loop.advance(pd, cal, cs, ref_delay=ref_delay, **controls)
        skews.append(loop.skew)
        edges.extend(start + fb)
    return np.array(skews), np.array(edges)


def step_through(t, current, r, c1, c2):
    """vctrl from rest after current has flowed for t: I t / Ct + I R (C1 / Ct)^2 (1 - exp(-t / tp))."""
    ct = c1 + c2
    return current * t / ct + current * r * (c1 / ct) ** 2 * (1 - math.exp(-t / (r * c1 * c2 / ct)))


def test_locked_loop_holds_still(params):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    skews, edges = run(loop, 50)
    assert np.max(np.abs(skews)) < 1e-15
    assert loop.vctrl == pytest.approx(0.6, abs=1e-9)
    assert np.allclose(np.diff(edges), PERIOD, rtol=0, atol=1e-15)


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_one_late_reference_edge_sinks_gain_icp_skew(params, gain):
    params = dataclasses.replace(params, dead_zone=0.0, pfd_gain=gain)
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    skew = 50e-12
    run(loop, 1, ref_delay=skew)
    # fb leads, so dn runs alone for the skew; both pulses then run for reset_s with equal currents.
    current = gain * 24e-6
    expected = -(step_through(PERIOD, current, 8000.0, 60e-12, 3.75e-12)
                 - step_through(PERIOD - skew, current, 8000.0, 60e-12, 3.75e-12))
    assert loop.skew == pytest.approx(-skew, abs=1e-16)
    assert loop.vctrl - 0.6 == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("skew, charged", [(0.5e-12, False), (5e-12, True)])
def test_dead_zone(params, skew, charged):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    run(loop, 1, ref_delay=skew)
    if not charged:
        assert loop.vctrl == pytest.approx(0.6, abs=1e-15)
        return
    # Past the dead zone the whole skew is charged.
    expected = -(step_through(PERIOD, 24e-6, 8000.0, 60e-12, 3.75e-12)
                 - step_through(PERIOD - skew, 24e-6, 8000.0, 60e-12, 3.75e-12))
    assert loop.vctrl - 0.6 == pytest.approx(expected, rel=2e-3)


def test_phase_step_matches_sampled_loop(params):
    params = dataclasses.replace(params, dead_zone=0.0)
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    run(loop, 10)
    step = 20e-12
    skews, _ = run(loop, 150, ref_delay=step)
    expected = (loop_at(params, BAND, K, RT, 8 + S).step_response(150) - 1) * step
    assert skews[0] == pytest.approx(-step, abs=1e-16)
    assert np.max(np.abs(skews - expected)) < 0.005 * step
    # Overshoot past zero and back: the response is not a plain decay.
    assert skews.max() > 0.1 * step


def test_frequency_error_is_pulled_in(params):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    loop.vctrl = loop.vc1 = 0.6 - 0.03         # 13.8 MHz (2.8%) slow
    skews, edges = run(loop, 400)
    assert np.max(np.abs(skews[:20])) > 1e-9
    assert loop.vctrl == pytest.approx(0.6, abs=1e-4)
    assert np.max(np.abs(skews[-50:])) < 2e-12
    last = edges[edges >= loop.time - 100 * PERIOD]
    assert len(last) == 100


def test_start_up_holds_until_bias_then_settles_in_settle_pd(params):
    loop = Loop(params)
    levels = []
    for _ in range(25):
        edges = loop.advance(pd=0, cal=1, cs=4, **CODES)
        levels.append(loop.vctrl)
    assert levels[0] == 0.0 and levels[1] == 0.0       # the bias starts at 40 ns
    assert levels[2] > 0.0
    assert abs(levels[23] - 0.6) > 1e-3                # 480 ns
    assert abs(levels[24] - 0.6) <= 1.0001e-3          # 500 ns
    assert len(edges) >= 1


def test_tap_step_settles_in_settle_step(params):
    loop = Loop(params)
    run(loop, 60, cal=1, cs=4)
    levels = [loop.advance(pd=0, cal=1, cs=5, **CODES) is not None and loop.vctrl for _ in range(15)]
    assert abs(levels[13] - 0.75) > 1e-3               # 280 ns
    assert abs(levels[14] - 0.75) <= 1.0001e-3         # 300 ns


def test_cal_count_at_a_tap(params):
    # 0.75 V on band 1 is 569 MHz; at N = 8 fb runs at 71.125 MHz, 284.5 edges in 200 cycles.
    loop = Loop(params)
    run(loop, 60, cal=1, cs=5, s=0)
    _, edges = run(loop, 200, cal=1, cs=5, s=0)
    assert len(edges) in (284, 285)


def test_modulus_taken_at_terminal_count(params):
    loop = Loop(params)
    run(loop, 60, cal=1, cs=4, s=0)                     # 500 MHz: an fb period of 16 ns at N = 8
    _, before = run(loop, 10, cal=1, cs=4, s=0)
    change = loop.time
    _, after = run(loop, 10, cal=1, cs=4, s=4)
    edges = np.concatenate([before, after])
    periods = np.diff(edges)
    started = edges[:-1]
    assert np.allclose(periods[started < change - 1e-12], 16e-9, rtol=1e-6, atol=0)
    # The period running when s changes ends on the old count; the next ones use N = 12.
    running = np.nonzero(started < change)[0][-1]
    assert periods[running] == pytest.approx(16e-9, rel=1e-6)
    assert np.allclose(periods[running + 1:], 24e-9, rtol=1e-6, atol=0)


def test_power_down_stops_ring_and_holds_vctrl(params):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    run(loop, 5)
    level = loop.vctrl
    skews, edges = run(loop, 20, pd=1)
    assert len(edges) == 0
    assert np.isnan(skews[-1])
    assert loop.vctrl == pytest.approx(level, abs=1e-12)


def test_cal_holds_pfd_reset(params):
    loop = Loop(params)
    run(loop, 120, cal=1, cs=4)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)
    # Reference edges far from fb's: with cal = 1 the pump gives nothing, vctrl stays on the tap.
    skews, _ = run(loop, 20, cal=1, cs=4, ref_delay=7e-9)
    assert np.all(np.abs(skews) > 5e-9)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)


def test_controls_out_of_range_fail(params):
    loop = Loop(params)
    with pytest.raises(ValueError, match="s = 5"):
        loop.advance(pd=0, cal=1, cs=4, band=1, k=2, rt=1, s=5)
    with pytest.raises(ValueError, match="ref_delay"):
        loop.advance(pd=0, cal=1, cs=4, band=1, k=2, rt=1, s=0, ref_delay=-1e-12)


def test_cal_shorts_r_so_c1_leaves_cal_at_the_tap(params):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    loop.vctrl, loop.vc1 = 0.70, 0.50
    run(loop, 1, cal=1, cs=3)
    # C1 and C2 share their charge at once, then both follow the tap.
    shared = (60e-12 * 0.50 + 3.75e-12 * 0.70) / 63.75e-12
    tau = params.settle_tau_step()
    assert loop.vctrl == pytest.approx(0.45 + (shared - 0.45) * math.exp(-PERIOD / tau), rel=1e-9)
    assert loop.vc1 == loop.vctrl
    run(loop, 120, cal=1, cs=3)
    assert loop.vc1 == pytest.approx(0.45, abs=1e-12)


def test_window_comparators_switch_past_their_hysteresis():
    # vdd 1.2 V: vlo 0.3 V and vhi 0.9 V, switching 10 mV either side
    window = Window(hysteresis=0.020)
    assert window.update(0.295, 1.2) == (0, 0)
    assert window.update(0.289, 1.2) == (1, 0)
    assert window.update(0.309, 1.2) == (1, 0)
    assert window.update(0.311, 1.2) == (0, 0)
    assert window.update(0.905, 1.2) == (0, 0)
    assert window.update(0.911, 1.2) == (0, 1)
    assert window.update(0.891, 1.2) == (0, 1)
    assert window.update(0.889, 1.2) == (0, 0)


def test_window_offsets_move_the_thresholds_and_pd_clears_both():
    window = Window(hysteresis=0.020, offsets=(0.0, -0.015))
    assert window.thresholds(1.2) == (pytest.approx(0.3), pytest.approx(0.885))
    assert window.update(0.899, 1.2) == (0, 1)
    assert window.update(0.2, 1.2) == (1, 0)
    assert window.update(0.2, 1.2, pd=1) == (0, 0)


def test_window_refuses_a_negative_hysteresis():
    with pytest.raises(ValueError):
        Window(hysteresis=-0.01)


def test_the_loop_updates_its_window_from_vctrl(params):
    loop = Loop(params)
    loop.lock(BAND, K, RT, S)
    run(loop, 2)
    assert (loop.window.lo, loop.window.hi) == (0, 0)
    loop.vctrl = loop.vc1 = 0.95
    run(loop, 1)
    assert loop.window.hi == 1
    run(loop, 1, pd=1)
    assert (loop.window.lo, loop.window.hi) == (0, 0)


def fractional_periods(params, word, cycles, phase_errors=None):
    """fb periods at a forced 500 MHz (an fb period of 16 ns at N = 8) with the fractional mode on."""
    loop = Loop(params, phase_errors=phase_errors)
    run(loop, 60, cal=1, cs=4, s=0)
    _, edges = run(loop, cycles, cal=1, cs=4, s=0, fractional=word)
    return np.diff(edges)


@pytest.mark.parametrize("word", [(11, 0x8000), (10, 0x5A3C), (7, 0xFFFF)])
def test_fractional_cycles_follow_the_modulator(params, word):
    periods = fractional_periods(params, word, 200)
    lengths = np.rint(periods / 2e-9 * mash.TENTHS).astype(int)      # tenths of the 2 ns VCO period
    assert np.allclose(periods, lengths * 0.2e-9, rtol=0, atol=1e-15)
    expected = [10 * modulus + move for modulus, move, _ in mash.sequence(*word, len(lengths))]
    # The first edge in the mode ends the last integer cycle, and the modulator's cycles follow
    assert list(lengths) == expected


def test_phase_spacing_errors_move_the_edges(params):
    errors = [0.01 * i for i in range(10)]
    word = (10, 0x5A3C)
    plain = fractional_periods(params, word, 100)
    skewed = fractional_periods(params, word, 100, phase_errors=errors)
    pointers = [phase for _, _, phase in mash.sequence(*word, len(plain))]
    for i in range(1, len(plain)):
        shift = (errors[pointers[i]] - errors[pointers[i - 1]]) * 2e-9
        assert skewed[i] - plain[i] == pytest.approx(shift, abs=1e-15)


def test_fractional_mode_off_returns_to_phase_zero(params):
    loop = Loop(params)
    run(loop, 60, cal=1, cs=4, s=0)
    run(loop, 3, cal=1, cs=4, s=0, fractional=(10, 0x5A3C))
    pointer = loop._pointer
    _, edges = run(loop, 10, cal=1, cs=4, s=0)
    periods = np.diff(edges)
    assert np.allclose(periods[-5:], 16e-9, rtol=1e-6)
    assert loop._pointer == 0 and loop._modulator is None
    assert pointer == 0 or any(abs(p - 16e-9) > 1e-12 for p in periods[:2])


def test_refused_word(params):
    with pytest.raises(ValueError):
        Loop(params).advance(0, 1, 4, s=0, fractional=(7, 0x0100), **{k: v for k, v in CODES.items() if k != "s"})
