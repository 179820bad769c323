"""The osc bench's points, windows and figures, on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import osc  # noqa: E402
from harness import measure, ngspice  # noqa: E402

V = 1.2


def square(time, freqs, spans, rise=30e-12):
    """A clock whose frequency is freqs[i] within spans[i] (and the last one after it)."""
    phase = np.zeros_like(time)
    edges = [span[0] for span in spans[1:]]
    rates = np.array(freqs)[np.searchsorted(edges, time, side="right")]
    phase[1:] = np.cumsum(rates[1:] * np.diff(time))
    frac = np.mod(phase, 1.0)
    period = 1.0 / rates
    up = np.clip(frac * period / rise, 0, 1)
    down = np.clip((frac - 0.5) * period / rise, 0, 1)
    return V * (up - down)


def test_default_points_are_the_figures_own():
    assert osc.points("") == (0.25, 0.45, 0.55, 0.75)


def test_tuning_points_parse():
    assert osc.points("0.25 0.35 0.45 0.55 0.65 0.75") == (0.25, 0.35, 0.45, 0.55, 0.65, 0.75)
    assert osc.points("0.25,0.45,0.55,0.75") == (0.25, 0.45, 0.55, 0.75)


@pytest.mark.parametrize("text", ["0.25 0.45 0.75", "0.25 0.45 0.55 0.75 0.8",
                                  "0.75 0.55 0.45 0.25", "0.25 0.45 x 0.75", "0.25 0.25 0.45 0.55 0.75"])
def test_bad_points_fail(text):
    with pytest.raises(ngspice.SimulationFailed):
        osc.points(text)


def test_windows_follow_each_other():
    spans = osc.windows((0.25, 0.45, 0.55, 0.75))
    assert spans[0] == pytest.approx((17e-9, 37e-9))
    assert spans[1] == pytest.approx((43e-9, 59e-9))
    assert spans[3] == pytest.approx((85e-9, 97e-9))


def test_deck_steps_vctrl_settle_before_each_window():
    text, stop = osc.deck(2, V, (0.25, 0.45, 0.55, 0.75))
    assert stop == pytest.approx(97e-9)
    assert "vc vcs 0 pwl(0 0.3 3.7e-08 0.3 3.705e-08 0.54 5.9e-08 0.54 5.905e-08 0.66 7.9e-08 0.66 " \
           "7.905e-08 0.9)" in text
    assert "vb0 b0s 0 0" in text and "vb1 b1s 0 1.2" in text


def test_read_windows_known_frequencies_and_power():
    spans = osc.windows((0.25, 0.45, 0.55, 0.75))
    freqs = [300e6, 420e6, 480e6, 600e6]
    t = np.arange(0, spans[-1][1], 2e-12)
    out = square(t, freqs, spans)
    ivdd = np.full_like(t, -1e-3)            # 1 mA drawn from vddv
    got, power = osc.read_windows(t, out, ivdd, V, spans)
    assert got == pytest.approx(freqs, rel=1e-3)
    assert power == pytest.approx([1.2e-3] * 4, rel=1e-3)


def test_read_windows_too_few_edges_fail():
    spans = osc.windows((0.25, 0.45, 0.55, 0.75))
    t = np.arange(0, spans[-1][1], 2e-12)
    out = square(t, [150e6, 420e6, 480e6, 600e6], spans)   # 3 rising edges in the first 20 ns
    with pytest.raises(measure.MeasureError):
        osc.read_windows(t, out, np.zeros_like(t), V, spans)


def test_read_windows_garbled_input_fails():
    spans = osc.windows((0.25, 0.45, 0.55, 0.75))
    t = np.arange(0, spans[-1][1], 2e-12)
    out = square(t, [300e6] * 4, spans)
    out[100] = np.nan
    with pytest.raises(measure.MeasureError):
        osc.read_windows(t, out, np.zeros_like(t), V, spans)
    with pytest.raises(measure.MeasureError):
        osc.read_windows(t, out[:-5], np.zeros_like(t), V, spans)


def curves_of(band_lows, step=100e6):
    """Four straight tuning curves at 0.25, 0.45, 0.55 and 0.75 vdd, each band_lows[b] at 0.25."""
    return {band: low + step * np.array([0.0, 0.4, 0.6, 1.0]) for band, low in enumerate(band_lows)}


def test_figures_known_answers():
    found = osc.figures(curves_of([300e6, 370e6, 450e6, 520e6]), [1e-3, 2e-3, 4e-3, 1e-3],
                        (0.25, 0.45, 0.55, 0.75), V)
    assert found["fmin_mhz"] == pytest.approx(300)
    assert found["fmax_mhz"] == pytest.approx(620)
    assert found["f_b2_lo_mhz"] == pytest.approx(450) and found["f_b2_hi_mhz"] == pytest.approx(550)
    # 20 MHz over 0.1 vdd
    assert found["kvco_b1_mhz_per_v"] == pytest.approx(20 / 0.12)
    assert found["p_vco_b1_mw"] == pytest.approx(3.0)
    # pairs overlap by 30, 20 and 30 MHz of 100
    assert found["overlap_pct"] == pytest.approx(20)


@pytest.mark.parametrize("lows, least", [([300e6, 370e6, 450e6, 540e6], 10), ([300e6, 390e6, 460e6, 530e6], 10)])
def test_figures_take_the_least_overlap_in_either_order(lows, least):
    found = osc.figures(curves_of(lows), [0, 0, 0, 0], (0.25, 0.45, 0.55, 0.75), V)
    assert found["overlap_pct"] == pytest.approx(least)


def test_figures_on_six_points_match_four():
    six = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75)
    curves = {band: 300e6 + 80e6 * band + 200e6 * (np.array(six) - 0.25) for band in range(4)}
    four = {band: f[[0, 2, 3, 5]] for band, f in curves.items()}
    power = [1e-3, 1e-3, 2e-3, 2e-3, 3e-3, 3e-3]
    assert osc.figures(curves, power, six, V) == pytest.approx(
        osc.figures(four, [1e-3, 2e-3, 2e-3, 3e-3], (0.25, 0.45, 0.55, 0.75), V))


def test_flat_band_fails():
    curves = curves_of([300e6, 370e6, 450e6, 520e6])
    curves[2] = np.full(4, 450e6)
    with pytest.raises(measure.MeasureError):
        osc.figures(curves, [0, 0, 0, 0], (0.25, 0.45, 0.55, 0.75), V)
