"""Tuning curve from the ring's staircase wave: windows and edge fit."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from harness import fits, measure, ngspice  # noqa: E402

VDD = 1.2


def staircase(band, freqs, step=5e-12, wrong_first=None):
    """ckd as a sine that holds each point's frequency for its dwell; wrong_first runs the first
    part of every settling time at that multiple of the point's frequency."""
    dwell = fits.tune_dwells(band)
    edges = np.concatenate([[0.0], np.cumsum(dwell)])
    time = np.arange(0.0, edges[-1], step)
    index = np.minimum(np.searchsorted(edges, time, side="right") - 1, len(freqs) - 1)
    f = np.asarray(freqs)[index]
    if wrong_first is not None:
        early = time - edges[index] < 0.5 * fits.TUNE_SETTLE
        f = np.where(early, wrong_first * f, f)
    phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * f[:-1] * step)])
    return time, 0.5 * VDD * (1 + np.sin(phase - 0.5))


def test_windows_hold_three_floor_periods():
    for band in range(4):
        windows = fits.tune_windows(band)
        assert len(windows) == len(fits.VCTRL_POINTS)
        for window, floor in zip(windows, fits.TUNE_FLOOR_MHZ[band]):
            assert window * floor * 1e6 == pytest.approx(3.0)
        assert fits.tune_dwells(band)[0] == pytest.approx(fits.TUNE_SETTLE + windows[0])


def test_floor_rises_with_vctrl_and_band():
    floors = np.array(fits.TUNE_FLOOR_MHZ)
    assert np.all(np.diff(floors, axis=1) > 0)
    assert np.all(np.diff(floors, axis=0) > 0)


@pytest.mark.parametrize("band", [0, 3])
def test_known_curve_is_read_back(band):
    freqs = 1.2e6 * np.array(fits.TUNE_FLOOR_MHZ[band]) * np.linspace(1.0, 1.6, 13)
    time, volts = staircase(band, freqs)
    found = fits.band_frequencies(time, volts, VDD, band)
    assert found == pytest.approx(freqs, rel=2e-4)


def test_settling_is_left_out():
    band = 2
    freqs = 1.3e6 * np.array(fits.TUNE_FLOOR_MHZ[band])
    time, volts = staircase(band, freqs, wrong_first=0.5)
    assert fits.band_frequencies(time, volts, VDD, band) == pytest.approx(freqs, rel=2e-4)


def test_a_point_below_the_floor_fails():
    band = 1
    freqs = 1.2e6 * np.array(fits.TUNE_FLOOR_MHZ[band])
    freqs[4] = 0.5e6 * fits.TUNE_FLOOR_MHZ[band][4]
    freqs[5:] *= 1.5
    time, volts = staircase(band, freqs)
    with pytest.raises(ngspice.SimulationFailed, match="at 0.4 vdd"):
        fits.band_frequencies(time, volts, VDD, band)


@pytest.mark.parametrize("point", [1, 12])
def test_a_falling_step_fails(point):
    band = 0
    freqs = 1.2e6 * np.array(fits.TUNE_FLOOR_MHZ[band], float)
    freqs[point] = 0.99 * freqs[point - 1]
    time, volts = staircase(band, freqs)
    with pytest.raises(ngspice.SimulationFailed, match="does not rise"):
        fits.band_frequencies(time, volts, VDD, band)


def test_garbled_wave_fails():
    band = 0
    time, volts = staircase(band, 1.2e6 * np.array(fits.TUNE_FLOOR_MHZ[band]))
    with pytest.raises(measure.MeasureError):
        fits.band_frequencies(time, volts[:-10], VDD, band)
    with pytest.raises(ngspice.SimulationFailed, match="edges in the window"):
        fits.band_frequencies(time, np.zeros_like(volts), VDD, band)
