"""Loop-side noise: edge timing from device noise, the netlist walk and the bench's spectra."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import jitter  # noqa: E402
from harness import loop_noise as ln  # noqa: E402
from harness import measure  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model import noise  # noqa: E402
from model.smallsignal import SampledLoop  # noqa: E402

VDD = 1.2
FREF = 50e6


def ramp(rising=True, rise=100e-12, start=1e-9):
    """A node swinging rail to rail in a straight line of the given rise time."""
    time = np.linspace(0, 3e-9, 3001)
    up = np.clip((time - start) / rise, 0, 1) * VDD
    return time, (up if rising else VDD - up)


# one edge

def test_white_noise_charge_over_the_window():
    # 10% to 50% of a 100 ps ramp is 40 ps; sid t / 2 over I^2
    time, volts = ramp()
    current = np.full_like(time, 10e-6)
    variance, coefficient = ln.edge_noise(time, volts, current, np.full_like(time, 1e-23),
                                          np.zeros_like(time), 1.05e-9, VDD, True)
    assert variance == pytest.approx(1e-23 / 2 * 40e-12 / 10e-6 ** 2, rel=1e-3)
    assert coefficient == 0


def test_two_devices_add_in_power_and_flicker_is_coherent_over_the_window():
    time, volts = ramp(rising=False)
    current = np.full_like(time, -20e-6)
    sid = np.vstack([np.full_like(time, 1e-23), np.full_like(time, 3e-23)])
    sfl = np.vstack([np.full_like(time, 4e-16), np.zeros_like(time)])
    variance, coefficient = ln.edge_noise(time, volts, current, sid, sfl, 1.05e-9, VDD, False)
    assert variance == pytest.approx(4e-23 / 2 * 40e-12 / 20e-6 ** 2, rel=1e-3)
    assert coefficient == pytest.approx((2e-8 * 40e-12) ** 2 / 20e-6 ** 2, rel=1e-3)


def test_a_current_that_fights_the_edge_fails():
    time, volts = ramp()
    with pytest.raises(measure.MeasureError):
        ln.edge_noise(time, volts, np.full_like(time, -10e-6), np.full_like(time, 1e-23),
                      np.zeros_like(time), 1.05e-9, VDD, True)


def test_a_swapped_edge_fails():
    time, volts = ramp(rising=False)
    with pytest.raises(measure.MeasureError):
        ln.edge_noise(time, volts, np.full_like(time, 10e-6), np.full_like(time, 1e-23),
                      np.zeros_like(time), 1.05e-9, VDD, True)


def test_negative_or_missing_noise_fails():
    time, volts = ramp()
    current = np.full_like(time, 10e-6)
    with pytest.raises(measure.MeasureError):
        ln.edge_noise(time, volts, current, np.full_like(time, -1e-23), np.zeros_like(time), 1.05e-9, VDD, True)
    with pytest.raises(measure.MeasureError):
        ln.edge_noise(time, volts, current, np.full_like(time, np.nan), np.zeros_like(time), 1.05e-9, VDD, True)


def test_timing_spectrum_is_white_over_nyquist_plus_flicker():
    f = noise.grid(1e3, FREF / 2)
    white = ln.timing_spectrum(f, 1e-26, 0.0, FREF)
    assert noise.integrate(f, white) == pytest.approx(1e-26, rel=1e-3)
    assert ln.timing_spectrum(1e4, 0.0, 1e-28, FREF) == pytest.approx(1e-32)


# netlist

NETLIST = """* two cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt top vdd vss in out
xi1 in mid vdd vss inv
xns out mid st vss sg13_lv_nmos w=1u l=0.13u ; stacked pull-down
xnb st in vss vss sg13_lv_nmos
+ w=1u l=0.13u
xpu out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xr out vss vss rppd w=1u l=10u
.ends top
"""


def test_flattened_devices_have_ngspice_names_and_deck_nets():
    found = ln.devices(NETLIST, "top", "xt", ["vdd", "0", "a", "b"])
    names = sorted(d.name for d in found)
    assert names == ["n.xt.xi1.xn.nsg13_lv_nmos", "n.xt.xi1.xp.nsg13_lv_pmos", "n.xt.xnb.nsg13_lv_nmos",
                     "n.xt.xns.nsg13_lv_nmos", "n.xt.xpu.nsg13_lv_pmos"]
    inner = next(d for d in found if d.name == "n.xt.xi1.xn.nsg13_lv_nmos")
    assert (inner.drain, inner.gate, inner.source, inner.polarity) == ("xt.mid", "a", "0", 1)


def test_a_stack_is_followed_and_currents_have_their_signs():
    found = ln.devices(NETLIST, "top", "xt", ["vdd", "0", "a", "b"])
    driving = ln.on_node(found, "b")
    assert sorted(d.name for d in driving) == ["n.xt.xnb.nsg13_lv_nmos", "n.xt.xns.nsg13_lv_nmos",
                                              "n.xt.xpu.nsg13_lv_pmos"]
    # PSP's ids: drain to source for NMOS, source to drain for PMOS
    ids = {"n.xt.xns.nsg13_lv_nmos": 3e-6, "n.xt.xnb.nsg13_lv_nmos": 3e-6, "n.xt.xpu.nsg13_lv_pmos": 5e-6}
    assert ln.current_into("b", driving, ids) == pytest.approx(2e-6)


def test_a_cell_that_is_not_there_fails():
    with pytest.raises(ng.SimulationFailed):
        ln.devices(NETLIST, "nothere", "xt", ["vdd", "0", "a", "b"])
    with pytest.raises(ng.SimulationFailed):
        ln.devices(NETLIST, "top", "xt", ["vdd", "0", "a"])


# the bench's spectra

def design_loop():
    return SampledLoop(24e-6, 9.2e3, 60e-12, 3.75e-12, 466e6, 12, FREF, 1.06, 0.3e-9)


class Params:
    fref = FREF
    reset = 190e-12
    temp = 27.0


def tables():
    table_f = np.geomspace(1e3, 1e10, 141)
    return (table_f, np.full_like(table_f, 5e-12)), (table_f, np.full_like(table_f, 1.2e-8))


def test_loop_spectra_in_band():
    loop, f = design_loop(), np.array([1e4])
    pump_table, filter_table = tables()
    pfd = {"node": (1e-26, 0.0)}
    spectra = jitter.loop_spectra(loop, f, Params, pump_table, filter_table, pfd, {"node": (4e-26, 0.0)})
    f0 = 12 * FREF
    assert spectra["pfd"] == pytest.approx((2 * math.pi * f0) ** 2 * 2e-26 / FREF, rel=2e-3)
    assert spectra["divider"] == pytest.approx(4 * spectra["pfd"], rel=1e-9)
    assert spectra["reference"] == pytest.approx(144 * 2 * 10 ** -14.5, rel=2e-3)
    # white pump noise reaches vctrl for the reset pulse's share of each period
    pump_mean = 190e-12 * FREF * 25e-24
    assert spectra["pump"] == pytest.approx((2 * math.pi * 12 / (1.06 * 24e-6)) ** 2 * pump_mean, rel=5e-3)


def test_ring_spectra_are_shaped_by_the_loop_and_checked():
    loop, f = design_loop(), noise.grid()
    sources = {name: 1e2 / f ** 2 for name in jitter.RING_SOURCES}
    shaped = jitter.ring_spectra(loop, f, sources)
    assert shaped["line_a"][-1] == pytest.approx(1e2 / f[-1] ** 2, rel=0.1)
    assert shaped["line_a"][0] < 1e-3 * 1e2 / f[0] ** 2
    with pytest.raises(ng.SimulationFailed):
        jitter.ring_spectra(loop, f, {k: v for k, v in sources.items() if k != "line_aa"})
    with pytest.raises(ng.SimulationFailed):
        jitter.ring_spectra(loop, f, dict(sources, line_b=-sources["line_b"]))
    with pytest.raises(ng.SimulationFailed):
        jitter.ring_spectra(loop, f, dict(sources, ring_thermal=sources["ring_thermal"][:-1]))
