"""The window monitor bench's thresholds, window figures, states and power on known waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import monitor  # noqa: E402
from harness import measure, ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def ramp(start, stop, level_at, rising_output, points=601, duration=60e-6):
    """vctrl from start to stop in duration, and an output that changes once with a 1 ns edge
    centred where vctrl passes level_at."""
    time = np.linspace(0, duration, points)
    vctrl = start + (stop - start) * time / duration
    t_cross = duration * (level_at - start) / (stop - start)
    share = np.clip((time - t_cross) / 1e-9 + 0.5, 0, 1)
    out = VDD * (share if rising_output else 1 - share)
    return time, vctrl, out


def test_crossing_of_the_wrdata_case():
    wave = ngspice.wrdata(CASES / "monitor_ramp.txt", rows=100)
    value = monitor.crossing(wave["time"], wave["v(vctrl)"], wave["v(lo)"], VDD, (0.0, 60e-6), 0)
    assert value == pytest.approx(0.2885, abs=1e-6)


def test_garbled_wrdata_case_fails():
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.wrdata(CASES / "monitor_ramp_garbled.txt", rows=100)


@pytest.mark.parametrize("start, stop, level, rising", [(0.33, 0.27, 0.2913, True), (0.27, 0.33, 0.3071, False),
                                                        (0.87, 0.93, 0.9102, True), (0.93, 0.87, 0.8911, False)])
def test_crossing_both_ways(start, stop, level, rising):
    time, vctrl, out = ramp(start, stop, level, rising)
    found = monitor.crossing(time, vctrl, out, VDD, (0.0, 60e-6), 0 if rising else 1)
    assert found == pytest.approx(level, abs=2e-6)


def test_crossing_outside_the_span_is_not_seen():
    time, vctrl, out = ramp(0.33, 0.27, 0.2913, True)
    with pytest.raises(measure.MeasureError, match="0 times"):
        monitor.crossing(time, vctrl, out, VDD, (0.0, 20e-6), 0)


def test_chatter_fails():
    time, vctrl, out = ramp(0.33, 0.27, 0.2913, True)
    out = out.copy()
    out[(time > 50e-6) & (time < 51e-6)] = 0.0
    with pytest.raises(measure.MeasureError, match="3 times"):
        monitor.crossing(time, vctrl, out, VDD, (0.0, 60e-6), 0)


def test_wrong_start_level_fails():
    time, vctrl, out = ramp(0.33, 0.27, 0.2913, True)
    with pytest.raises(measure.MeasureError, match="starts low"):
        monitor.crossing(time, vctrl, out, VDD, (0.0, 60e-6), 1)


def test_unequal_columns_fail():
    time, vctrl, out = ramp(0.33, 0.27, 0.2913, True)
    with pytest.raises(measure.MeasureError):
        monitor.crossing(time, vctrl[:-1], out, VDD, (0.0, 60e-6), 0)


def edges(lo_on, lo_off, hi_on, hi_off):
    """Thresholds in V from offsets in mV against the taps at VDD."""
    return {"lo_on": VDD / 4 + lo_on / 1e3, "lo_off": VDD / 4 + lo_off / 1e3,
            "hi_on": 3 * VDD / 4 + hi_on / 1e3, "hi_off": 3 * VDD / 4 + hi_off / 1e3}


def test_window_known_answer():
    figures = monitor.window(VDD, edges(-12, 8, 11, -9))
    assert figures["trip_error_mv"] == pytest.approx(12)
    assert figures["hysteresis_lo_mv"] == pytest.approx(20)
    assert figures["hysteresis_hi_mv"] == pytest.approx(20)
    assert figures["offset_lo_mv"] == pytest.approx(-2)
    assert figures["offset_hi_mv"] == pytest.approx(1)


@pytest.mark.parametrize("found, worst, narrow, wide", [(edges(-21, 4, 10, -9), 21, 19, 25),
                                                       (edges(-10, 8, 22, -3), 22, 18, 25)])
def test_window_worst_edge_either_comparator(found, worst, narrow, wide):
    figures = monitor.window(VDD, found)
    assert figures["trip_error_mv"] == pytest.approx(worst)
    assert figures["hysteresis_min_mv"] == pytest.approx(narrow)
    assert figures["hysteresis_max_mv"] == pytest.approx(wide)


def test_window_hysteresis_either_order():
    one = monitor.window(VDD, edges(-5, 5, 15, -15))
    other = monitor.window(VDD, edges(-15, 15, 5, -5))
    assert one["hysteresis_min_mv"] == other["hysteresis_min_mv"] == pytest.approx(10)
    assert one["hysteresis_max_mv"] == other["hysteresis_max_mv"] == pytest.approx(30)


def test_window_inverted_thresholds_give_negative_hysteresis():
    figures = monitor.window(VDD, edges(5, -5, -4, 4))
    assert figures["hysteresis_min_mv"] == pytest.approx(-10)


def test_window_missing_threshold_fails():
    found = edges(-12, 8, 11, -9)
    del found["hi_off"]
    with pytest.raises(measure.MeasureError):
        monitor.window(VDD, found)


def state_waves(vdd, spans, wrong_state=None, delay=0.2e-6, step=10e-9):
    """lo and hi as each state expects, changing `delay` after its start; one state may hold a
    wrong lo."""
    time = np.arange(0, spans[-1][1] + step / 2, step)
    lo, hi = np.zeros_like(time), np.zeros_like(time)
    for k, ((_, _, _, lo_level, hi_level), (start, stop)) in enumerate(zip(monitor.STATES, spans)):
        inside = (time >= start + delay) & (time <= stop)
        lo[inside] = vdd * (1 - lo_level if k == wrong_state else lo_level)
        hi[inside] = vdd * hi_level
    first = time < spans[0][0] + delay
    lo[first], hi[first] = vdd * monitor.STATES[0][3], vdd * monitor.STATES[0][4]
    return time, lo, hi


def test_states_known_answer():
    _, _, spans = monitor.state_plan(VDD)
    time, lo, hi = state_waves(VDD, spans)
    wrong, delay = monitor.states(time, lo, hi, VDD, spans)
    assert wrong == 0
    assert delay == pytest.approx(0.2e-6, abs=20e-9)


def test_states_wrong_level_counted():
    _, _, spans = monitor.state_plan(VDD)
    time, lo, hi = state_waves(VDD, spans, wrong_state=5)
    wrong, _ = monitor.states(time, lo, hi, VDD, spans)
    assert wrong == 1


def test_ramp_plan_spans_cross_each_tap():
    points, spans = monitor.ramp_plan(VDD)
    times, volts = zip(*points)
    assert list(times) == sorted(times)
    for (name, _, tap, begin, end, _), (start, stop) in zip(monitor.RAMPS, spans):
        assert np.interp(start, times, volts) == pytest.approx(tap * VDD + begin)
        assert np.interp(stop, times, volts) == pytest.approx(tap * VDD + end)
        assert stop - start == pytest.approx(2 * monitor.SPAN / monitor.RATE)


def test_peak_power_known_answer():
    time = np.arange(0, 10e-6, 10e-9)
    current = np.full_like(time, 4e-6)
    current[(time >= 5e-6) & (time < 5.5e-6)] = 10e-6
    assert monitor.peak_power(time, current, VDD, [(0, 10e-6)]) == pytest.approx(12e-6, rel=1e-3)
    assert monitor.peak_power(time, current, VDD, [(0, 4e-6), (6e-6, 10e-6)]) == pytest.approx(4.8e-6, rel=1e-3)


def test_peak_power_short_span_fails():
    time = np.arange(0, 1e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        monitor.peak_power(time, np.ones_like(time), VDD, [(0, 50e-9)])


def test_capacitances_from_a_log():
    log = "cap0 = -1.4e-14\ncap1 = -2.0e-14\ncap2 = 1.8e-14\n"
    assert np.allclose(monitor.capacitances(log, 3), [1.4e-14, 2.0e-14, 1.8e-14])
    with pytest.raises(ngspice.SimulationFailed):
        monitor.capacitances(log, 4)
