"""Noise arithmetic against closed forms."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402
from model.smallsignal import SampledLoop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 600e6
KT = noise.BOLTZMANN * (27 + noise.KELVIN)

ICP, R, C1, C2, KVCO, N, FREF = 24e-6, 8.0e3, 60e-12, 3.75e-12, 552e6, 12, 50e6


def design_loop():
    return SampledLoop(ICP, R, C1, C2, KVCO, N, FREF, 1.06, 0.3e-9)


def continuous_loop():
    # C2 -> 0 and fref 100x the design's: the sampled loop becomes the continuous type-II loop
    return SampledLoop(ICP, R, C1, C1 * 1e-7, KVCO, N, 5e9)


def continuous_open(f):
    s = 2j * math.pi * np.asarray(f, float)
    return ICP * KVCO / N * (1 + s * R * C1) / (C1 * s ** 2)


# integral

def test_flat_spectrum_integrates_to_its_width():
    f = noise.grid()
    level = 1e-11
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * F0)
    assert noise.jitter(f, np.full_like(f, level), F0) == pytest.approx(expected, rel=1e-4)


def test_inverse_square_spectrum_integrates_to_the_closed_form():
    f = noise.grid()
    a = 1e2                  # S = a / f^2, -80 dBc/Hz at 1 MHz less 3 dB
    expected = a * (1 / 10e3 - 1 / 25e6)
    assert noise.integrate(f, a / f ** 2) == pytest.approx(expected, rel=1e-4)


def test_grid_is_fine_enough_for_a_shaped_spectrum():
    loop = design_loop()

    def shaped(f):
        return noise.vco_gain(loop, f) * 1e2 / f ** 2 + noise.timing_gain(loop, f) * 1e-25

    coarse, fine = noise.grid(), noise.grid(per_decade=2000)
    assert noise.integrate(coarse, shaped(coarse)) == pytest.approx(noise.integrate(fine, shaped(fine)), rel=1e-3)


def test_grid_spans_the_band():
    f = noise.grid()
    assert f[0] == pytest.approx(10e3) and f[-1] == pytest.approx(25e6)
    assert len(f) == 341


def test_integral_refuses_a_negative_or_unsorted_spectrum():
    f = noise.grid()
    with pytest.raises(ValueError):
        noise.integrate(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrate(f, np.full_like(f, np.nan))


def test_dbc_is_half_the_one_sided_spectrum():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)
    assert noise.dbc(1e-10) == pytest.approx(-103.0103, abs=1e-4)


# transfer functions

def test_vco_transfer_limits():
    loop = design_loop()
    assert noise.vco_gain(loop, 100.0) < 1e-6
    assert noise.vco_gain(loop, 1e3) < 1e-3
    # far above the 2 MHz bandwidth, within a reference period's Nyquist band
    assert noise.vco_gain(loop, 25e6) == pytest.approx(1.0, abs=0.08)
    assert noise.vco_gain(continuous_loop(), 2e8) == pytest.approx(1.0, abs=5e-3)


def test_reference_and_timing_transfer_in_band():
    loop = design_loop()
    assert noise.reference_gain(loop, 1e3) == pytest.approx(N ** 2, rel=1e-3)
    assert noise.timing_gain(loop, 1e3) == pytest.approx((2 * math.pi * F0) ** 2, rel=1e-3)
    assert noise.reference_gain(continuous_loop(), 2e8) < 1e-3 * N ** 2


def test_pump_transfer_in_band_is_charge_to_phase():
    loop = design_loop()
    expected = (2 * math.pi * N / (1.06 * ICP)) ** 2
    assert noise.pump_gain(loop, 1e3) == pytest.approx(expected, rel=1e-3)
    # half the gain of the PFD is twice the phase: a factor of 4 in power
    halved = SampledLoop(ICP, R, C1, C2, KVCO, N, FREF, 0.53, 0.3e-9)
    assert noise.pump_gain(halved, 1e3) == pytest.approx(4 * expected, rel=2e-3)


@pytest.mark.parametrize("f", [2e4, 3e5, 1.5e6, 6e6, 4e7])
def test_vco_transfer_matches_the_continuous_loop(f):
    expected = np.abs(1 / (1 + continuous_open(f))) ** 2
    assert noise.vco_gain(continuous_loop(), f) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("f", [1e4, 1e6, 1e7])
def test_control_transfer_is_kvco_over_f_then_the_loop(f):
    loop = continuous_loop()
    expected = (KVCO / f) ** 2 * np.abs(1 / (1 + continuous_open(f))) ** 2
    assert noise.control_gain(loop, f) == pytest.approx(expected, rel=1e-2)


# sources

def test_resistor_noise_at_vctrl():
    low = noise.resistor_at_vctrl(R, C1, C2, 27, 1.0)
    assert low == pytest.approx(4 * KT * R * (C1 / (C1 + C2)) ** 2, rel=1e-9)
    pole = 1 / (2 * math.pi * R * C1 * C2 / (C1 + C2))
    assert noise.resistor_at_vctrl(R, C1, C2, 27, pole) == pytest.approx(low / 2, rel=1e-9)


def test_window_passes_white_noise_by_its_duty():
    table_f = np.geomspace(1e3, 1e10, 300)
    width = 200e-12
    found = noise.gated(noise.grid(), table_f, np.full_like(table_f, 1e-22), width, FREF)
    assert found == pytest.approx(np.full_like(found, width * FREF * 1e-22), rel=1e-3)


def test_window_passes_slow_noise_by_its_duty_squared():
    table_f = np.geomspace(1e3, 1e10, 300)
    slow = 1e-22 / (1 + (table_f / 1e6) ** 8)
    width = 200e-12
    f = np.array([1e4, 1e5])
    found = noise.gated(f, table_f, slow, width, FREF)
    assert found == pytest.approx((width * FREF) ** 2 * 1e-22, rel=1e-2)


def test_reference_points_are_dbc():
    points = ((1e3, -120.0), (1e4, -140.0), (1e6, -150.0))
    found = noise.reference_phase(np.array([1e3, 1e4, 1e5, 1e7]), points)
    expected = 2 * 10 ** (np.array([-120.0, -140.0, -145.0, -150.0]) / 10)
    assert found == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        noise.reference_phase(np.array([100.0]), points)


# tables

def test_ngspice_noise_table_of_an_rc():
    f, density = noise.read_spectrum(CASES / "noise_rc.txt", "onoise_spectrum")
    assert density[0] == pytest.approx(math.sqrt(4 * KT * 10e3), rel=1e-4)
    # the whole spectrum of R into C is kT/C
    assert noise.integrate(f, density ** 2) == pytest.approx(KT / 1e-12, rel=1e-2)


def test_interpolation_is_log_log_and_stays_in_the_table():
    table_f = np.array([1e3, 1e5])
    table_s = np.array([1e-10, 1e-14])
    assert noise.interpolate(table_f, table_s, 1e4) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(noise.NoiseTableError):
        noise.interpolate(table_f, table_s, 2e5)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(tmp_path / "absent.txt", "onoise_spectrum")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(tmp_path / "empty.txt", "onoise_spectrum")


def test_garbled_noise_table_fails(tmp_path):
    good = (CASES / "noise_rc.txt").read_text().splitlines()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(good[:20] + [" 1.0e+06  nan(ind)"] + good[21:]) + "\n")
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(garbled, "onoise_spectrum")

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(good[:5]) + "\n")
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(cut, "onoise_spectrum")

    shuffled = tmp_path / "shuffled.txt"
    shuffled.write_text("\n".join([good[0]] + good[1:][::-1]) + "\n")
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(shuffled, "onoise_spectrum")

    negative = tmp_path / "negative.txt"
    frequency, density = good[30].split()
    negative.write_text("\n".join(good[:30] + [f"{frequency} -{density}"] + good[31:]) + "\n")
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(negative, "onoise_spectrum")

    renamed = tmp_path / "renamed.txt"
    shutil.copy(CASES / "noise_rc.txt", renamed)
    with pytest.raises(noise.NoiseTableError):
        noise.read_spectrum(renamed, "inoise_spectrum")
