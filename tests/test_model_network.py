"""The filter's exact solution against closed forms."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.network import Charging, drive  # noqa: E402

R, C1, C2 = 8.0e3, 60e-12, 3.75e-12
CT = C1 + C2
TP = R * C1 * C2 / CT


def test_constant_current_from_rest():
    # V(s) = I Z(s) / s: vctrl = I t / Ct + I R (C1 / Ct)^2 (1 - exp(-t / tp)).
    current = 24e-6
    t = np.array([0.0, 1e-9, 10e-9, 28.2e-9, 100e-9, 1e-6])
    vctrl, vc1 = drive(0.0, 0.0, current, t, R, C1, C2)
    expected = current * t / CT + current * R * (C1 / CT) ** 2 * (1 - np.exp(-t / TP))
    assert np.allclose(vctrl, expected, rtol=1e-12, atol=1e-15)
    # Charge balance: everything the source gave sits on C1 and C2.
    assert np.allclose(C1 * vc1 + C2 * vctrl, current * t, rtol=1e-12, atol=1e-24)
    # The jump across R in the first instants is the current into C2 alone.
    assert (vctrl[1] - vc1[1]) == pytest.approx(current * R * (C1 / CT) * (1 - math.exp(-1e-9 / TP)), rel=1e-9)


def test_unbalanced_state_relaxes_to_shared_charge():
    vctrl, vc1 = drive(0.7, 0.5, 0.0, np.array([0.0, TP, 50 * TP]), R, C1, C2)
    shared = (C1 * 0.5 + C2 * 0.7) / CT
    assert vctrl[0] == pytest.approx(0.7) and vc1[0] == pytest.approx(0.5)
    assert vctrl[1] - vc1[1] == pytest.approx(0.2 / math.e, rel=1e-12)
    assert vctrl[2] == pytest.approx(shared, abs=1e-12) and vc1[2] == pytest.approx(shared, abs=1e-12)


def test_sink_current_is_the_mirror_image():
    t = np.linspace(0, 40e-9, 9)
    up, _ = drive(0.6, 0.6, 16e-6, t, R, C1, C2)
    down, _ = drive(0.6, 0.6, -16e-6, t, R, C1, C2)
    assert np.allclose(up - 0.6, 0.6 - down, rtol=1e-12, atol=1e-15)


def test_scalar_and_array_forms_agree():
    charging = Charging(0.55, 0.52, -8e-6, R, C1, C2)
    for t in (0.0, 3e-9, 40e-9):
        vctrl, vc1 = drive(0.55, 0.52, -8e-6, np.array([t]), R, C1, C2)
        assert charging.at(t) == pytest.approx((vctrl[0], vc1[0]), rel=1e-14)
