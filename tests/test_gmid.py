"""Pure-Python parts of the sizing-table script."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_PATH = Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
_SPEC = importlib.util.spec_from_file_location("gmid", _PATH)
gmid = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(gmid)


def ekv(vgs, vth=0.4, n=1.3, ut=0.0259, i0=1e-6, leak=1e-12):
    """A synthetic EKV-like drain current with a small leakage floor: ID and gm."""
    x = (vgs - vth) / (2 * n * ut)
    soft = np.log1p(np.exp(x))
    ids = i0 * soft ** 2 + leak
    gm = i0 * 2 * soft * (1 / (1 + np.exp(-x))) / (2 * n * ut)
    return ids, gm


def test_branch_starts_at_peak_and_falls():
    vgs = np.linspace(0, 1.2, 241)
    ids, gm = ekv(vgs)
    ratio = gm / ids
    branch = gmid.monotone_branch(ratio)
    assert branch[0] == int(np.argmax(ratio))
    assert branch[-1] == vgs.size - 1
    assert np.all(np.diff(ratio[branch]) < 0)


def test_branch_rejects_a_curve_that_rises_again():
    curve = np.array([10.0, 20.0, 15.0, 12.0, 13.0, 5.0])
    with pytest.raises(gmid.TableFailed):
        gmid.monotone_branch(curve)
    with pytest.raises(gmid.TableFailed):
        gmid.monotone_branch(np.array([20.0, np.nan, 5.0, 4.0]))


def test_interpolation_is_exact_on_a_linear_curve():
    # gm/ID = 25 - 20 * v on a falling line: VGS at gm/ID = g is (25 - g) / 20.
    v = np.linspace(0, 1, 101)
    curve = 25 - 20 * v
    targets = np.array([5, 8, 10, 12, 15, 18, 20])
    got = gmid.at_gmid(curve, v, targets)
    assert np.allclose(got, (25 - targets) / 20)


def test_interpolation_outside_the_curve_is_nan():
    curve = np.array([20.0, 15.0, 10.0, 6.0])
    got = gmid.at_gmid(curve, np.array([1.0, 2.0, 3.0, 4.0]), [4, 6, 20, 25])
    assert np.isnan(got[0]) and np.isnan(got[3])
    assert got[1] == pytest.approx(4.0) and got[2] == pytest.approx(1.0)


def test_table_rows_on_a_synthetic_device():
    vgs = np.linspace(0, 1.2, 2401)
    ids, gm = ekv(vgs)
    gds = ids / 10                       # gm/gds = 10 * gm/ID
    cgg = np.full_like(vgs, 1e-15)
    columns = gmid.derive(vgs, ids, gm, gds, cgg, width_um=2.0)
    rows = gmid.table_rows(columns, targets=(5, 10, 20))
    for target, (idw, av, ft, v) in rows.items():
        i, g = ekv(np.array([v]))
        assert g[0] / i[0] == pytest.approx(target, rel=1e-3)
        assert idw == pytest.approx(i[0] / 2.0 * 1e6, rel=2e-3)
        assert av == pytest.approx(10 * target, rel=1e-3)
        assert ft == pytest.approx(g[0] / (2 * math.pi * 1e-15) / 1e9, rel=2e-3)


def test_derive_units_and_signs():
    out = gmid.derive([0.6], [-1e-4], [-1e-3], [1e-5], [2e-15], width_um=2.0)
    assert out["gm_id"][0] == pytest.approx(10.0)
    assert out["id_w_ua_um"][0] == pytest.approx(50.0)
    assert out["gm_gds"][0] == pytest.approx(100.0)
    assert out["ft_ghz"][0] == pytest.approx(1e-3 / (2 * math.pi * 2e-15) / 1e9)


def test_format_marks_unreached_points():
    assert gmid.fmt(float("nan")) == "n/r"
    assert gmid.fmt(12.345) == "12.3"
