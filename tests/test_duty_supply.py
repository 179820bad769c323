"""Duty and pushing measurements on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure as m  # noqa: E402
from harness import ngspice  # noqa: E402

PERIOD = 1 / 600e6
VDD = 1.2


def clock(time, high, delay=0.0, period=PERIOD, rise=60e-12):
    """A clock with linear edges, high for `high` of each period from its rising edge at delay.

    Each edge's 50% point is half a rise time after it starts, on both edges, so the duty at
    vdd / 2 is exactly high / period.
    """
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high) / rise, 0, 1)
    return VDD * (up - down)


@pytest.mark.parametrize("duty", [0.3, 0.47, 0.5, 0.531])
@pytest.mark.parametrize("first", ["rising", "falling"])
def test_duty_of_known_clock_in_both_edge_orders(duty, first):
    time = np.arange(0, 110 * PERIOD, 2e-12)
    # a rising first edge at 0.2 periods, or the run opening inside a high phase
    delay = 0.2 * PERIOD if first == "rising" else -0.5 * duty * PERIOD
    volts = clock(time, duty * PERIOD, delay)
    rising, falling = m.edges(time, volts, VDD / 2), m.edges(time, volts, VDD / 2, rising=False)
    assert (rising[0] < falling[0]) == (first == "rising")
    assert m.duty(time, volts, VDD / 2, cycles=100) == pytest.approx(100 * duty, abs=1e-3)


def test_duty_on_coarse_samples_and_an_inverted_clock():
    time = np.arange(0, 120 * PERIOD, 15e-12)
    volts = clock(time, 0.52 * PERIOD, 0.1 * PERIOD)
    assert m.duty(time, volts, VDD / 2, cycles=100) == pytest.approx(52.0, abs=0.02)
    assert m.duty(time, VDD - volts, VDD / 2, cycles=100) == pytest.approx(48.0, abs=0.02)


@pytest.mark.parametrize("first", ["rising", "falling"])
def test_first_periods_keep_exactly_the_count(first):
    time = np.arange(0, 120 * PERIOD, 15e-12)
    delay = 0.2 * PERIOD if first == "rising" else -0.26 * PERIOD
    volts = clock(time, 0.53 * PERIOD, delay)
    start = 5.1 * PERIOD
    kept_time, kept = m.first_periods(time, volts, VDD / 2, 100, start=start)
    rising = m.edges(kept_time, kept, VDD / 2)
    # the first rising crossing after start, and exactly 100 periods on from it
    first_rise = delay + np.ceil((start - delay) / PERIOD) * PERIOD + 30e-12
    assert len(rising) == 101
    assert rising[0] == pytest.approx(first_rise, abs=1e-14)
    assert rising[-1] == pytest.approx(first_rise + 100 * PERIOD, abs=1e-14)
    assert kept_time[0] >= start and kept_time[-1] - rising[-1] < 15e-12
    assert m.duty(kept_time, kept, VDD / 2, cycles=100) == pytest.approx(53.0, abs=0.02)


def test_first_periods_of_a_slow_clock_are_too_few():
    # 92 whole periods of a clock 10% slow after 8 periods
    time = np.arange(0, 110 * PERIOD, 15e-12)
    volts = clock(time, 0.5 * PERIOD, 0.1 * PERIOD, period=1.1 * PERIOD)
    with pytest.raises(m.MeasureError):
        m.first_periods(time, volts, VDD / 2, 100, start=8 * PERIOD)
    assert len(m.edges(*m.first_periods(time, volts, VDD / 2, 90, start=8 * PERIOD), VDD / 2)) == 91


@pytest.mark.parametrize("garble", ["empty", "nan", "backwards", "after the end"])
def test_first_periods_fail_on_a_garbled_waveform(garble):
    time = np.arange(0, 110 * PERIOD, 15e-12)
    volts = clock(time, 0.5 * PERIOD)
    start = 0.0
    if garble == "empty":
        time, volts = np.array([]), np.array([])
    elif garble == "nan":
        volts[len(volts) // 2] = np.nan
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    else:
        start = 200 * PERIOD
    with pytest.raises(m.MeasureError):
        m.first_periods(time, volts, VDD / 2, 100, start=start)


def test_pushing_of_a_known_frequency_step():
    """600 to 618 MHz for +5% supply is 0.6 %/%; 600 to 570 MHz for -5% reads 1 %/% as a magnitude."""
    nominal = m.frequency(PERIOD * np.arange(50))
    up = m.frequency(np.arange(50) / 618e6)
    down = m.frequency(np.arange(50) / 570e6)
    assert m.pushing(nominal, up, 1.2, 1.26) == pytest.approx(0.6, rel=1e-9)
    assert m.pushing(nominal, down, 1.2, 1.14) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("garble", ["empty", "nan", "flat", "short", "backwards", "glitch", "lengths"])
def test_duty_fails_on_a_missing_or_garbled_waveform(garble):
    time = np.arange(0, 110 * PERIOD, 5e-12)
    volts = clock(time, 0.5 * PERIOD)
    if garble == "empty":
        time, volts = np.array([]), np.array([])
    elif garble == "nan":
        volts[len(volts) // 2] = np.nan
    elif garble == "flat":
        volts = np.full_like(time, 0.4)
    elif garble == "short":
        keep = time < 20 * PERIOD
        time, volts = time[keep], volts[keep]
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    elif garble == "glitch":
        # a 100 ps pulse in the middle of a low phase adds a short period
        pulse = (time > 40.7 * PERIOD) & (time < 40.7 * PERIOD + 100e-12)
        volts[pulse] = VDD
    else:
        volts = volts[:-1]
    with pytest.raises(m.MeasureError):
        m.duty(time, volts, VDD / 2, cycles=80)


@pytest.mark.parametrize("bad", [(600e6, 610e6, 1.2, 1.2), (600e6, np.nan, 1.2, 1.26),
                                 (0.0, 610e6, 1.2, 1.26), (600e6, 610e6, -1.2, 1.26)])
def test_pushing_fails_without_two_supplies_and_two_frequencies(bad):
    with pytest.raises(m.MeasureError):
        m.pushing(*bad)


@pytest.mark.parametrize("text", [None, "", "time v(out)\n0 0\n1e-12 abc\n", "time v(out)\n0 0 0.1\n1e-12 1\n",
                                  "time v(out)\n0 0\n"])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "duty.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.wrdata(path)
