"""The output gate's pulse and edge figures on piecewise-linear waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import gate  # noqa: E402
from harness import measure as m  # noqa: E402
from harness import ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 600e6
VDD = 1.2
EDGE = 40e-12
STEP = 1e-12


def waveform(levels, stop):
    """Sampled wave from [(time, 0 or 1), ...]: each level change is a linear edge of EDGE centred
    on its time, so each crossing of VDD / 2 lies exactly there."""
    corners = [(0.0, levels[0][1] * VDD)]
    for when, level in levels[1:]:
        corners += [(when - EDGE / 2, corners[-1][1]), (when + EDGE / 2, level * VDD)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0, stop, STEP)
    return time, np.interp(time, *zip(*corners))


def clock(high, cycles, start=0.2 * PERIOD, gaps=()):
    """A clock from low, rising at start + k PERIOD and high for `high` s, minus the cycles in gaps."""
    levels = [(0.0, 0)]
    for k in range(cycles):
        if k in gaps:
            continue
        rise = start + k * PERIOD
        levels += [(rise, 1), (rise + high, 0)]
    return levels


def insert(levels, when, width, level):
    """One extra pulse of width at when, to `level`, inside a phase of the other level."""
    merged = sorted(levels + [(when, level), (when + width, 1 - level)])
    return merged


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_one_runt_found_in_either_level(order):
    levels = clock(0.5 * PERIOD, 20)
    low_gap = 0.2 * PERIOD + 4.5 * PERIOD + 0.2 * PERIOD          # inside cycle 4's low phase
    high_dip = 0.2 * PERIOD + 12 * PERIOD + 0.2 * PERIOD          # inside cycle 12's high phase
    runt_high, runt_low = (100e-12, 150e-12) if order == "high first" else (150e-12, 100e-12)
    levels = insert(levels, low_gap, runt_high, 1)
    levels = insert(levels, high_dip, runt_low, 0)
    time, volts = waveform(levels, 21 * PERIOD)
    percent, _, _ = m.gate(time, volts, VDD / 2, PERIOD, [])
    assert percent == pytest.approx(100 * 100e-12 / PERIOD, abs=0.05)

    _, widths, high = m.pulses(time, volts, VDD / 2)
    shortest = np.argmin(widths)
    assert widths[shortest] == pytest.approx(100e-12, abs=0.2e-12)
    assert high[shortest] == (order == "high first")


@pytest.mark.parametrize("duty, level", [(0.45, True), (0.55, False)])
def test_shortest_pulse_of_an_uneven_clock(duty, level):
    time, volts = waveform(clock(duty * PERIOD, 30), 31 * PERIOD)
    percent, count, high = m.gate(time, volts, VDD / 2, PERIOD, [])
    assert percent == pytest.approx(45.0, abs=0.01)
    assert (count, high) == (0, 0)
    _, widths, highs = m.pulses(time, volts, VDD / 2)
    assert highs[np.argmin(widths)] == level


def test_cut_off_stretches_are_not_pulses():
    """The run opens 20 ps before a rise and ends 30 ps after a fall: neither stretch counts."""
    levels = [(0.0, 0), (60e-12, 1), (60e-12 + 0.5 * PERIOD, 0), (60e-12 + PERIOD, 1),
              (60e-12 + 1.5 * PERIOD, 0)]
    time, volts = waveform(levels, 60e-12 + 1.5 * PERIOD + 30e-12)
    percent, _, _ = m.gate(time, volts, VDD / 2, PERIOD, [])
    assert percent == pytest.approx(50.0, abs=0.01)
    assert len(m.pulses(time, volts, VDD / 2)[1]) == 3


def test_closed_windows_count_edges_and_a_high_rest():
    """Cycles 5 to 9 are gated off: a window over them holds no edge. A window over cycles 12
    and 13 holds their four edges, and one that ends inside cycle 15's high phase rests high."""
    levels = clock(0.5 * PERIOD, 20, gaps=range(5, 10))
    time, volts = waveform(levels, 21 * PERIOD)
    start = 0.2 * PERIOD
    quiet = (start + 4.6 * PERIOD, start + 10 * PERIOD - 0.1 * PERIOD)
    busy = (start + 11.8 * PERIOD, start + 13.8 * PERIOD)
    ends_high = (start + 14.8 * PERIOD, start + 15.3 * PERIOD)
    assert m.gate(time, volts, VDD / 2, PERIOD, [quiet])[1:] == (0, 0)
    assert m.gate(time, volts, VDD / 2, PERIOD, [busy])[1:] == (4, 0)
    assert m.gate(time, volts, VDD / 2, PERIOD, [ends_high])[1:] == (1, 1)
    assert m.gate(time, volts, VDD / 2, PERIOD, [quiet, busy, ends_high])[1:] == (5, 1)
    # the long low stretch of the gap is a pulse of 5.5 periods, never the shortest
    assert m.gate(time, volts, VDD / 2, PERIOD, [quiet])[0] == pytest.approx(50.0, abs=0.01)


def test_start_leaves_out_earlier_pulses():
    levels = insert(clock(0.5 * PERIOD, 20), 0.2 * PERIOD + 1.6 * PERIOD, 80e-12, 1)
    time, volts = waveform(levels, 21 * PERIOD)
    assert m.gate(time, volts, VDD / 2, PERIOD, [])[0] == pytest.approx(100 * 80e-12 / PERIOD, abs=0.05)
    assert m.gate(time, volts, VDD / 2, PERIOD, [], start=3 * PERIOD)[0] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("garble", ["empty", "nan", "flat", "one edge", "backwards", "lengths",
                                    "window outside", "no period", "nothing after start"])
def test_gate_fails_on_a_missing_or_garbled_waveform(garble):
    time, volts = waveform(clock(0.5 * PERIOD, 10), 11 * PERIOD)
    closed, period, start = [], PERIOD, -np.inf
    if garble == "empty":
        time, volts = np.array([]), np.array([])
    elif garble == "nan":
        volts[len(volts) // 3] = np.nan
    elif garble == "flat":
        volts = np.full_like(time, 0.3)
    elif garble == "one edge":
        volts = np.where(time > 5 * PERIOD, VDD, 0.0)
    elif garble == "backwards":
        time[200], time[201] = time[201], time[200]
    elif garble == "lengths":
        volts = volts[:-1]
    elif garble == "window outside":
        closed = [(10 * PERIOD, 12 * PERIOD)]
    elif garble == "no period":
        period = 0.0
    else:
        start = 10.5 * PERIOD
    with pytest.raises(m.MeasureError):
        m.gate(time, volts, VDD / 2, period, closed, start)


def test_written_waveform_with_a_runt():
    """gate_runt.txt: a 500 MHz clock whose low phase at 4 ns holds a 200 ps runt high pulse."""
    wave = ngspice.wrdata(CASES / "gate_runt.txt")
    time, volts = wave["time"], wave["v(out)"]
    percent, count, high = m.gate(time, volts, VDD / 2, 2e-9, [(4.1e-9, 4.9e-9), (1.2e-9, 1.8e-9)])
    assert percent == pytest.approx(10.0, abs=1e-6)
    assert (count, high) == (2, 1)


@pytest.mark.parametrize("name", ["gate_garbled.txt", "gate_missing.txt"])
def test_written_waveform_garbled_or_missing(name):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.wrdata(CASES / name)


@pytest.mark.parametrize("phase", [0.0, 0.375])
def test_an_event_past_the_free_run_goes_on_by_whole_periods(phase):
    edges = 1.3e-9 + PERIOD * np.arange(10)
    inside = gate.after(edges, 4.0e-9, phase, PERIOD)
    assert inside == pytest.approx(1.3e-9 + 2 * PERIOD + phase * PERIOD, abs=1e-15)
    beyond = gate.after(edges, 40e-9, phase, PERIOD)
    assert beyond == pytest.approx(1.3e-9 + 24 * PERIOD + phase * PERIOD, abs=1e-15)
    assert gate.after(edges, edges[-1], phase, PERIOD) == pytest.approx(edges[-1] + phase * PERIOD, abs=1e-15)


def test_no_edge_of_in_fails():
    with pytest.raises(ngspice.SimulationFailed):
        gate.after(np.array([]), 1e-9, 0.0, PERIOD)


def test_schedule_from_a_short_free_run_matches_a_long_one():
    """A steady train of 30 edges gives the events that 300 edges of it give, at eighths of a period."""
    period = 1.0001 * PERIOD
    train = 7.9e-9 + period * np.arange(300)
    restart = 3.05e-9 + period * np.arange(6)
    long, stop_long = gate.schedule(train, restart, period)
    short, stop_short = gate.schedule(train[:30], restart, period)
    assert stop_short == pytest.approx(stop_long, abs=1e-15)
    assert [kind for kind, *_ in short] == ["oe"] * gate.PHASES + ["pd"] * gate.PHASES + ["reset"] * gate.PHASES
    release = None
    for (kind, k, begin, end), (_, _, begin_long, end_long) in zip(short, long):
        assert begin == pytest.approx(begin_long, abs=1e-15) and end == pytest.approx(end_long, abs=1e-15)
        origin = 7.9e-9 if release is None else release + 3.05e-9
        slip = ((begin - origin) / period - k / gate.PHASES + 0.5) % 1 - 0.5
        assert slip == pytest.approx(0.0, abs=1e-6)
        if kind == "oe":
            assert (end - begin) / period == pytest.approx(gate.HOLD + 1, abs=1e-6) or \
                (end - begin) / period == pytest.approx(gate.HOLD, abs=1e-6)
        elif kind == "pd":
            assert end - begin == pytest.approx(gate.PD_HOLD, abs=1e-15)
            release = end
        else:
            release = begin + gate.PD_HOLD
            assert (end - release - 3.05e-9) / period == pytest.approx(gate.RESET_LOW + k / gate.PHASES, abs=1e-6)


def test_windows_of_one_case_of_each_kind():
    period, restart = 1e-9, np.array([3e-9, 4e-9])
    cases = [("oe", 0, 10e-9, 16e-9), ("pd", 1, 21e-9, 33e-9), ("reset", 2, 43e-9, 61e-9)]
    opens, closed, resets = gate.windows(cases, restart, period, 66e-9)
    expected_opens = [(8e-9, 10e-9), (19e-9, 21e-9), (39e-9, 43e-9), (64e-9, 66e-9)]
    assert np.allclose(opens, expected_opens, rtol=0, atol=1e-18)
    assert np.allclose(closed, [(13e-9, 16e-9), (21e-9 + gate.PD_STOP, 33e-9)], rtol=0, atol=1e-18)
    assert np.allclose(resets, [(46e-9, 61e-9)], rtol=0, atol=1e-18)


@pytest.mark.parametrize("garble", ["no restart", "unknown kind", "backwards", "past the next case"])
def test_windows_fail_on_garbled_cases(garble):
    restart = np.array([3e-9])
    cases = [("oe", 0, 10e-9, 16e-9), ("reset", 1, 20e-9, 40e-9)]
    if garble == "no restart":
        restart = np.array([])
    elif garble == "unknown kind":
        cases[1] = ("rst", 1, 20e-9, 40e-9)
    elif garble == "backwards":
        cases[1] = ("reset", 1, 40e-9, 20e-9)
    else:
        cases[0] = ("oe", 0, 10e-9, 25e-9)
    with pytest.raises(ngspice.SimulationFailed):
        gate.windows(cases, restart, 1e-9, 50e-9)


@pytest.mark.parametrize("order", ["oe case first", "reset case first"])
def test_an_edge_counts_in_its_own_window(order):
    """Out gives one stray pulse: inside the reset's window it counts there and not as closed."""
    cases = [("oe", 0, 6 * PERIOD, 13 * PERIOD), ("reset", 1, 17 * PERIOD, 32 * PERIOD)]
    if order == "reset case first":
        cases = [("reset", 0, 6 * PERIOD, 21 * PERIOD), ("oe", 1, 25 * PERIOD, 32 * PERIOD)]
    _, closed, resets = gate.windows(cases, np.array([2 * PERIOD]), PERIOD, 40 * PERIOD)
    start = 0.2 * PERIOD
    gaps = set()
    for begin, end in closed + resets:
        gaps |= {k for k in range(40) if begin - PERIOD < start + k * PERIOD < end}
    levels = clock(0.5 * PERIOD, 38, start=start, gaps=gaps)
    stray = resets[0][0] + 2 * PERIOD
    levels = insert(levels, stray, 0.5 * PERIOD, 1)
    time, volts = waveform(levels, 39 * PERIOD)
    assert m.gate(time, volts, VDD / 2, PERIOD, closed)[1:] == (0, 0)
    assert m.gate(time, volts, VDD / 2, PERIOD, resets)[1:] == (2, 0)
