"""The ring's noise estimate: ISF from kicks, noise tables and the phase noise formulas."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402
from harness import ring_noise as rn  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
F0 = 600e6
PERIOD = 1 / F0
GRID = (np.arange(64) + 0.5) / 64


# phase noise formulas

def test_sinusoidal_isf_with_white_noise_meets_hajimiri_and_lee():
    # Hajimiri and Lee: L(df) = Gamma_rms^2 S / (2 q_max^2 (2 pi df)^2), S one-sided in A^2/Hz and
    # Gamma the dimensionless ISF with h = Gamma / (q_max w0). Gamma = cos gives Gamma_rms^2 = 1/2.
    q_max, white = 40e-15, 2e-23
    w0 = 2 * math.pi * F0
    h = np.cos(2 * math.pi * GRID) / (q_max * w0)
    offsets = np.array([1e5, 1e6, 1e7])
    s_phi = rn.white_phase(GRID, h, GRID, np.full(64, white), F0, offsets, stages=1)
    expected = 2 * 0.5 * white / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)
    assert s_phi == pytest.approx(expected, rel=2e-3)


def test_white_noise_of_five_stages_adds_in_power():
    h = np.sin(2 * math.pi * GRID) * 5e3
    one = rn.white_phase(GRID, h, GRID, np.full(64, 1e-23), F0, [1e6], stages=1)
    assert rn.white_phase(GRID, h, GRID, np.full(64, 1e-23), F0, [1e6]) == pytest.approx(5 * one, rel=1e-9)


def test_white_noise_weighs_the_isf_where_the_noise_is():
    # noise only in the first half; h is 3 there and 1 in the second half, then the other way round
    first = np.where(GRID < 0.5, 1e-23, 0.0)
    big_first = np.where(GRID < 0.5, 3e3, 1e3)
    big_second = np.where(GRID < 0.5, 1e3, 3e3)
    a = rn.white_phase(GRID, big_first, GRID, first, F0, [1e6], stages=1)[0]
    b = rn.white_phase(GRID, big_second, GRID, first, F0, [1e6], stages=1)[0]
    # the integral of h^2 S / 2 over half a cycle, c = that, S_phi = 2 c f0^2 / f^2
    assert a == pytest.approx(2 * (0.5 * 9e6 * 1e-23 / 2) * F0 ** 2 / 1e12, rel=0.05)
    assert a / b == pytest.approx(9, rel=0.1)


def test_constant_isf_with_flicker_meets_its_closed_form():
    # dx/dt = h0 i with S_i = F / f, so S_x = h0^2 F / (f (2 pi f)^2) and S_phi = f0^2 h0^2 F / f^3
    h0, flicker = 2e3, 3e-17
    offsets = np.array([1e4, 1e6])
    s_phi = rn.flicker_phase(GRID, np.full(64, h0), GRID, {"m1": np.full(64, flicker)}, F0, offsets, stages=1)
    assert s_phi == pytest.approx(F0 ** 2 * h0 ** 2 * flicker / offsets ** 3, rel=1e-9)


def test_flicker_takes_the_sign_of_the_isf_where_the_device_conducts():
    # one device conducting in the first half only, h = +3 there and -1 after it, then the other way
    fine = (np.arange(1024) + 0.5) / 1024
    flicker = {"m1": np.where(fine < 0.5, 4e-17, 0.0)}
    up = np.where(fine < 0.5, 3e3, -1e3)
    down = np.where(fine < 0.5, -1e3, 3e3)
    a = rn.flicker_phase(fine, up, fine, flicker, F0, [1e6], stages=1)[0]
    b = rn.flicker_phase(fine, down, fine, flicker, F0, [1e6], stages=1)[0]
    assert a == pytest.approx(F0 ** 2 * (0.5 * 3e3 * math.sqrt(4e-17)) ** 2 / 1e18, rel=0.02)
    assert a / b == pytest.approx(9, rel=0.05)


def test_flicker_of_two_devices_adds_in_power():
    # A pull-up and a pull-down device, each on its own half with h of opposite sign. Summed as one
    # source their means would cancel; independent, they add.
    h = np.where(GRID < 0.5, 2e3, -2e3)
    pair = {"up": np.where(GRID < 0.5, 1e-17, 0.0), "down": np.where(GRID < 0.5, 0.0, 1e-17)}
    s_phi = rn.flicker_phase(GRID, h, GRID, pair, F0, [1e6], stages=1)[0]
    each = (0.5 * 2e3 * math.sqrt(1e-17)) ** 2
    assert s_phi == pytest.approx(F0 ** 2 * 2 * each / 1e18, rel=0.02)


def test_line_frequency_noise_to_phase():
    f = np.geomspace(1e3, 1e8, 11)
    s_f = 5e3 * 1e3 / f + 200
    offsets = np.array([1e4, 1e6, 2.5e7])
    expected = (5e6 / offsets + 200) / offsets ** 2
    assert rn.line_phase(f, s_f, offsets) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("offsets", [[5e2], [2e8]])
def test_line_offsets_outside_the_table_fail(offsets):
    with pytest.raises(measure.MeasureError):
        rn.line_phase([1e3, 1e6, 1e8], [1.0, 1.0, 1.0], offsets)


def test_line_table_that_is_not_positive_fails():
    with pytest.raises(measure.MeasureError):
        rn.line_phase([1e3, 1e6, 1e8], [1.0, np.nan, 1.0], [1e4])
    with pytest.raises(measure.MeasureError):
        rn.line_phase([1e3, 1e6, 1e8], [1.0, 0.0, 1.0], [1e4])


def test_periodic_table_wraps():
    phases = np.array([0.75, 0.0, 0.25, 0.5])
    values = np.array([3.0, 0.0, 1.0, 2.0])
    assert rn.periodic(phases, values, [0.125, 0.875, 1.125]) == pytest.approx([0.5, 1.5, 0.5])
    with pytest.raises(measure.MeasureError):
        rn.periodic(phases[:3], values[:3], [0.1])
    with pytest.raises(measure.MeasureError):
        rn.periodic(phases, [0.0, np.nan, 1.0, 2.0], [0.1])


# white and flicker split

def test_white_and_flicker_recovered():
    f = np.geomspace(1e3, 3e8, 17)
    white, flicker = rn.white_and_flicker(f, 2e-23 + 4e-17 / f)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-17, rel=1e-6)


def test_white_alone_has_no_flicker():
    f = np.geomspace(1e3, 3e8, 17)
    white, flicker = rn.white_and_flicker(f, np.full(17, 3e-23))
    assert (white, flicker) == (pytest.approx(3e-23), 0.0)


@pytest.mark.parametrize("psd", [np.full(17, -1e-23), np.full(17, np.nan)])
def test_white_and_flicker_refuse_a_garbled_density(psd):
    with pytest.raises(measure.MeasureError):
        rn.white_and_flicker(np.geomspace(1e3, 3e8, 17), psd)


def test_white_and_flicker_need_points_in_the_band():
    with pytest.raises(measure.MeasureError):
        rn.white_and_flicker([1e9, 2e9, 3e9], [1e-23, 1e-23, 1e-23])


# edges and kicks

def _train(kicks, shifts, periods=40, start=1e-9, offsets=None, settle=None):
    """Ten series of edges a period apart, each edge after a kick later by that kick's shift."""
    offsets = np.linspace(0, 0.9, 10) * PERIOD if offsets is None else offsets
    series = []
    for offset in offsets:
        edges = start + offset + np.arange(periods) * PERIOD
        for t, s in zip(kicks, shifts):
            edges = np.where(edges > t, edges + s, edges)
            if settle:
                near = (edges > t) & (edges < t + settle)
                edges = np.where(near, edges + 0.3 * s, edges)
        series.append(edges)
    return series


def test_period_fit():
    series = _train([], [])
    period, residual = rn.period_fit(series, 0, 1)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert residual < 1e-18
    with pytest.raises(measure.MeasureError):
        rn.period_fit(series, 1e-9, 1e-9 + 2 * PERIOD)


def test_kick_shifts_recovered_with_their_signs():
    # some edges fall on a kick's time, where its charge reaches them in part
    kicks = 1e-9 + PERIOD * np.array([8.3, 12.6, 16.1, 20.9])
    shifts = np.array([2e-12, -3.5e-12, 0.7e-12, -0.2e-12])
    # edges inside the settling window carry an extra error, which must be left out
    series = _train(kicks, shifts, settle=1.2 * PERIOD)
    found, residual = rn.kick_shifts(series, kicks, PERIOD, skip=1.5)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-17


def test_kick_shifts_in_the_other_order():
    kicks = 1e-9 + PERIOD * np.array([8.3, 12.6])
    found, _ = rn.kick_shifts(_train(kicks, [-3.5e-12, 2e-12]), kicks, PERIOD)
    assert found == pytest.approx([-3.5e-12, 2e-12], abs=1e-16)


def test_kick_without_settled_edges_fails():
    kicks = 1e-9 + PERIOD * np.array([8.3, 9.0])
    with pytest.raises(measure.MeasureError):
        rn.kick_shifts(_train(kicks, [1e-12, 1e-12]), kicks, PERIOD, skip=1.5)


def test_garbled_edges_fail():
    kicks = 1e-9 + PERIOD * np.array([8.3, 12.6])
    series = _train(kicks, [1e-12, 1e-12])
    series[3] = np.delete(series[3], 20)
    with pytest.raises(measure.MeasureError):
        rn.kick_shifts(series, kicks, PERIOD)
    series = _train(kicks, [1e-12, 1e-12])
    series[0][5] = np.nan
    with pytest.raises(measure.MeasureError):
        rn.kick_shifts(series, kicks, PERIOD)
    with pytest.raises(measure.MeasureError):
        rn.kick_shifts(_train(kicks, [1e-12, 1e-12]), kicks[::-1], PERIOD)


def test_kick_phases():
    reference = 1e-9 + np.arange(20) * PERIOD
    kicks = reference[[3, 7]] + np.array([0.25, 0.9]) * PERIOD
    assert rn.kick_phases(reference, kicks, PERIOD) == pytest.approx([0.25, 0.9])
    with pytest.raises(measure.MeasureError):
        rn.kick_phases(reference, [0.5e-9], PERIOD)


# tables

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    """The ASCII raw table that ngspice writes from tests/cases/ring_noise_divider.sp."""
    here = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "ring_noise_divider.sp", here)
    run = subprocess.run(["ngspice", "-b", "ring_noise_divider.sp"], cwd=here, capture_output=True, text=True)
    raw = here / "ring_noise_divider.raw"
    assert run.returncode == 0 and raw.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return raw


def test_raw_table_and_each_devices_share(divider_raw):
    # 10 kOhm over 30 kOhm at 27 C: r1 gives 4kT 10k (3/4)^2, r2 4kT 30k (1/4)^2 at v(out)
    f, devices = rn.device_noise(*rn.read_raw(divider_raw))
    four_kt = 4 * BOLTZMANN * 300.15
    assert f == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert set(devices) == {"r1", "r2"}
    assert devices["r1"] == pytest.approx(np.full(4, four_kt * 5625), rel=1e-4)
    assert devices["r2"] == pytest.approx(np.full(4, four_kt * 1875), rel=1e-4)


def test_raw_names_with_spaces(tmp_path, divider_raw):
    text = divider_raw.read_text().replace("onoise_r2_1overf", "onoise_r2_body 1/f noise")
    (tmp_path / "spaces.raw").write_text(text)
    names, _ = rn.read_raw(tmp_path / "spaces.raw")
    assert "onoise_r2_body 1/f noise" in names
    assert set(rn.device_noise(*rn.read_raw(tmp_path / "spaces.raw"))[1]) == {"r1", "r2"}


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ngspice.SimulationFailed):
        rn.read_raw(tmp_path / "none.raw")


def test_truncated_raw_fails(tmp_path, divider_raw):
    text = divider_raw.read_text()
    (tmp_path / "short.raw").write_text(text[:-200])
    with pytest.raises(ngspice.SimulationFailed):
        rn.read_raw(tmp_path / "short.raw")


def test_garbled_raw_value_fails(tmp_path, divider_raw):
    head, values = divider_raw.read_text().split("Values:", 1)
    text = head + "Values:" + values.replace("e-", "xe-", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(ngspice.SimulationFailed):
        rn.read_raw(tmp_path / "garbled.raw")


def test_devices_that_miss_the_output_fail(divider_raw):
    names, values = rn.read_raw(divider_raw)
    values = values.copy()
    values[:, names.index("onoise_r2")] *= 0.5
    with pytest.raises(ngspice.SimulationFailed):
        rn.device_noise(names, values)


def test_table_without_its_output_fails(divider_raw):
    names, values = rn.read_raw(divider_raw)
    with pytest.raises(ngspice.SimulationFailed):
        rn.device_noise(names, values, output="onoise_other")


# line check

def test_sinusoid_amplitude_and_phase():
    # uneven samples, denser near the ring's edges, and a ripple at the ring's frequency
    time = np.sort(np.concatenate([np.linspace(0, 400e-9, 4000), np.linspace(100e-9, 110e-9, 3000)]))
    wave = 0.6 + 2e-3 * np.cos(2 * math.pi * 5e6 * time - 0.7) + 5e-3 * np.sin(2 * math.pi * F0 * time)
    amplitude = rn.sinusoid(time, wave, 5e6)
    assert abs(amplitude) == pytest.approx(2e-3, rel=0.01)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=0.01)
    assert np.angle(rn.sinusoid(time, np.sin(2 * math.pi * 5e6 * time), 5e6)) == pytest.approx(-math.pi / 2, abs=0.01)


def test_sinusoid_needs_a_whole_period():
    time = np.linspace(0, 100e-9, 500)
    with pytest.raises(measure.MeasureError):
        rn.sinusoid(time, np.cos(2 * math.pi * 5e6 * time), 5e6)


# netlist views

RING = """* illoc_ring, extracted
.subckt illoc_ring vdd vss pd pdb pA nA pB nB pF nF ckd ckb
X0 n1 n5 ha1 vdd sg13_lv_pmos w=1.5u l=0.13u
X1 n2 n1 fa2 vss sg13_lv_nmos w=0.5u l=0.13u
X2 n3 n2 fa3 vss sg13_lv_nmos w=0.5u l=0.13u
X3 n4 n3 fa4 vss sg13_lv_nmos
+ w=0.5u l=0.13u
X4 n5 n4 fa5 vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_ring
"""


def test_views_put_the_stage_nodes_and_the_lines_on_ports(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(RING)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    path, devices = rn.write_views(tmp_path)
    text = path.read_text()
    assert ".subckt illoc_ring_probe vdd vss pd pdb pA nA pB nB pF nF ckd ckb n1 n2 n3 n4 n5" in text
    assert "xring vdd vss pd pdb rpA rnA rpB rnB rpF rnF ckd ckb n1 n2 n3 n4 n5 illoc_ring_probe" in text
    assert "X3 n4 n3 fa4 vss sg13_lv_nmos w=0.5u l=0.13u" in text
    assert set(devices) == {"x0", "x1", "x2", "x3", "x4"}


def test_views_need_every_stage_node(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(RING.replace("X4 n5 n4", "X4 m5 n4").replace("X0 n1 n5", "X0 n1 m5"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ngspice.SimulationFailed):
        rn.write_views(tmp_path)


def test_circuit_swaps_the_oscillator_and_splits_the_lines():
    text = rn.circuit(1.2, 0.6, 1, 20e-9, "t", lines={"pF": "pwl(0 0 1n 5m)"}, powered=True)
    assert "illoc_vco_probe" in text and " illoc_vco\n" not in text
    assert "vlpF rpF pF pwl(0 0 1n 5m)" in text
    assert "vlnA rnA nA 0" in text
    assert "\nvpd pds 0 0\n" in text


def test_labels():
    assert rn._label("n.xvco.xring.x100.nsg13_lv_pmos") == "xring.x100"
    assert rn._label("n.xvco.xbias.xr0.nr1") == "xbias.xr0"
    assert rn._label("rctl") == "rctl"


# operating point

class _LinearRing:
    """A ring at 600 MHz at 0.6 V with 500 MHz/V, in place of the steady runs and the search."""

    def __init__(self, monkeypatch):
        self.steady, self.search = [], 0
        monkeypatch.setattr(rn, "steady", self.run)
        monkeypatch.setattr(rn, "_Search", self.searcher)

    @staticmethod
    def f(vctrl):
        return 600e6 + 500e6 * (vctrl - 0.6)

    def run(self, here, views, supply, vctrl, band, f_target, name):
        self.steady.append((name, vctrl))
        return {"time": np.zeros(2)}, 1 / self.f(vctrl), 1e-15

    def searcher(self, supply, prefix):
        ring = self

        class Search:
            points = []

            def vctrl(self, band):
                ring.search += 1
                return band, 0.6005, ring.f(0.6005)
        return Search()


def test_a_start_within_tolerance_skips_the_search(monkeypatch):
    ring = _LinearRing(monkeypatch)
    vctrl, period, _, _ = rn.operating_point("here", "views", 1.2, 1, 600e6, start=0.6004)
    assert vctrl == 0.6004 and ring.search == 0
    assert ring.steady == [("steady_start", 0.6004)]
    assert period == pytest.approx(1 / ring.f(0.6004))


def test_a_start_off_the_target_falls_back_to_the_search(monkeypatch):
    ring = _LinearRing(monkeypatch)
    vctrl, _, _, _ = rn.operating_point("here", "views", 1.2, 1, 600e6, start=0.57)
    assert ring.search == 1 and vctrl == 0.6005
    assert ring.steady == [("steady_start", 0.57), ("steady_0", 0.6005)]


@pytest.mark.parametrize("start", [None, 0.2, 1.0])
def test_no_start_or_one_outside_the_window_runs_the_search(monkeypatch, start):
    ring = _LinearRing(monkeypatch)
    rn.operating_point("here", "views", 1.2, 1, 600e6, start=start)
    assert ring.search == 1 and ring.steady == [("steady_0", 0.6005)]
