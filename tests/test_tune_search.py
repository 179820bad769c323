"""Band choice and vctrl search of the duty and supply benches, on a synthetic ring."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import ngspice, tune  # noqa: E402

VDD = 1.2


class Ring:
    """Frequency rising as a slightly bent line in vctrl, one line a band; out as a square wave."""

    def __init__(self, middles, kvco=(600e6,) * 4):
        self.middles = middles
        self.kvco = kvco
        self.calls = []
        self.steps = []
        self.stops = []

    def f(self, band, vctrl):
        x = vctrl - 0.5 * VDD
        return self.middles[band] + self.kvco[band] * (x - 0.3 * x * x)

    def __call__(self, name, supply, vctrl, steps, stop, step=tune.MAX_STEP):
        self.calls.append((vctrl, steps))
        self.steps.append(step)
        self.stops.append(stop)
        if isinstance(steps, int):
            steps = [(0.0, steps)]
        time = np.arange(0, stop, 5e-12)
        phase = np.zeros_like(time)
        for k, t in enumerate(time[1:], 1):
            band = [b for start, b in steps if start <= t][-1]
            phase[k] = phase[k - 1] + self.f(band, vctrl) * 5e-12
        return time, np.where(np.mod(phase, 1) < 0.5, supply, 0.0)


@pytest.fixture
def ring(monkeypatch):
    def make(middles, *kvco):
        fake = Ring(middles, *kvco)
        monkeypatch.setattr(tune, "transient", fake)
        return fake
    return make


def test_band_nearest_at_middle_and_vctrl_found(ring):
    fake = ring([420e6, 560e6, 700e6, 800e6])
    band, vctrl, f = tune.Search(VDD, "t").locate()
    assert band == 1
    assert abs(f / tune.TARGET - 1) <= tune.TOLERANCE
    assert abs(fake.f(1, vctrl) / tune.TARGET - 1) <= tune.TOLERANCE
    assert len(fake.calls) <= 4


def test_target_beyond_the_window_moves_band(ring):
    # band 2 is nearest at 0.5 vdd, but at 100 MHz/V its window starts at about 608 MHz
    fake = ring([300e6, 540e6, 640e6, 900e6], (600e6, 600e6, 100e6, 600e6))
    band, vctrl, _ = tune.Search(VDD, "t").locate()
    assert (tune.WINDOW[0] * VDD, 2) in fake.calls
    assert band == 1
    assert tune.WINDOW[0] * VDD <= vctrl <= tune.WINDOW[1] * VDD
    assert abs(fake.f(1, vctrl) / tune.TARGET - 1) <= tune.TOLERANCE


def test_no_band_holds_the_target(ring):
    ring([150e6, 250e6, 330e6, 400e6])
    with pytest.raises(ngspice.SimulationFailed):
        tune.Search(VDD, "t").locate()


def test_a_slow_band_in_the_scan_is_no_error(ring):
    ring([120e6, 590e6, 700e6, 800e6])
    search = tune.Search(VDD, "t")
    assert search.band() == 1
    assert search.middle[0] is None


def test_only_the_scan_runs_at_the_coarse_step(ring):
    fake = ring([420e6, 560e6, 700e6, 800e6])
    tune.Search(VDD, "t").locate()
    assert len(fake.steps) >= 2
    assert fake.steps[0] == tune.SCAN_STEP > tune.MAX_STEP
    assert set(fake.steps[1:]) == {tune.MAX_STEP}


@pytest.mark.parametrize("window", [tune.SHORT, 16e-9])
def test_short_runs_last_the_window_and_the_last_one_is_the_answer(ring, window):
    fake = ring([420e6, 585e6, 700e6, 800e6])
    band, vctrl, f = tune.Search(VDD, "t", window=window).locate()
    assert fake.stops[0] > tune.SETTLE + tune.SCAN
    assert set(fake.stops[1:]) == {tune.SETTLE + window}
    assert fake.calls[-1] == (vctrl, band)
    time, out = fake("check", VDD, vctrl, band, tune.SETTLE + window)
    assert f == tune.frequency(time, out, VDD)
