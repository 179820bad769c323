"""Loading and checking the parameter set."""

import copy
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import ParameterError, load, validate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "params_synthetic.json"


@pytest.fixture
def data():
    return json.loads(GOOD.read_text())


def test_synthetic_set_loads_with_its_values():
    p = load(GOOD)
    assert p.corner == "tt" and p.vdd == 1.2 and p.fref == 50e6
    assert p.vco_freq.shape == (4, 11) and p.cp_up.shape == (8, 7)
    assert p.r.tolist() == [6800, 8000, 9200, 10400]
    assert p.lock_level(1, 10) == pytest.approx(0.6, abs=1e-9)
    assert p.kvco(0.6, 1) == pytest.approx(460e6, rel=1e-9)
    assert p.icp(0.6, 2) == pytest.approx(24e-6)


def test_curves_extend_along_end_slopes_and_hold_pump_ends():
    p = load(GOOD)
    # Band 1 is straight: 460 MHz/V through 500 MHz at 0.6 V, also past the measured 0.3 to 0.9 V.
    assert float(p.frequency(0.1, 1)) == pytest.approx(500e6 - 460e6 * 0.5)
    assert float(p.frequency(1.1, 1)) == pytest.approx(500e6 + 460e6 * 0.5)
    assert p.pump(0.05, 3) == pytest.approx((32e-6, 32e-6))


def test_tap_time_constants():
    p = load(GOOD)
    assert p.settle_tau_step() == pytest.approx(300e-9 / math.log(0.15 / 1e-3))
    assert p.settle_tau_start() == pytest.approx((500e-9 - 40e-9) / math.log(0.6 / 1e-3))


def test_lock_level_outside_the_band_is_refused():
    p = load(GOOD)
    with pytest.raises(ValueError, match="does not hold"):
        p.lock_level(0, 12)


@pytest.mark.parametrize("name", ["params_fault_folded_band.json", "params_fault_seven_codes.json"])
def test_fault_case_files_fail_plainly(name):
    with pytest.raises(ParameterError) as error:
        load(CASES / name)
    text = str(error.value)
    assert name in text
    assert ("vco.freq_hz[2]: not increasing" in text) or ("cp.dn_a: 7 rows where 8 are needed" in text)


def test_missing_file_and_garbled_text(tmp_path):
    with pytest.raises(ParameterError, match="cannot be read"):
        load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(GOOD.read_text()[:-40])
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(garbled)


def _broken(data, path, value=None, delete=False):
    data = copy.deepcopy(data)
    node = data
    for key in path[:-1]:
        node = node[key]
    if delete:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return data


@pytest.mark.parametrize("path", [
    ("format",), ("vdd",), ("fref_hz",), ("run",), ("vco",), ("vco", "freq_hz"), ("cp", "dn_a"),
    ("lf", "c2_f"), ("pfd", "reset_s"), ("div", "delay_s"), ("bias", "start_s"), ("cal", "settle_step_s"),
])
def test_missing_key_fails(data, path):
    with pytest.raises(ParameterError, match=f"missing key '{path[-1]}'"):
        validate(_broken(data, path, delete=True))


@pytest.mark.parametrize("path, value, message", [
    (("format",), "illoc-params-2", "format"),
    (("vdd",), -1.2, "must be positive"),
    (("vdd",), True, "expected a number"),
    (("fref_hz",), float("nan"), "not finite"),
    (("lf", "c1_f"), 0.0, "must be positive"),
    (("lf", "r_ohm"), [6800.0, 8000.0, 9200.0], "3 values where 4"),
    (("lf", "r_ohm"), [6800.0, 8000.0, float("inf"), 10400.0], "not finite"),
    (("pfd", "gain"), -1.0, "must be positive"),
    (("pfd", "dead_zone_s"), -1e-12, "must not be negative"),
    (("pfd", "reset_s"), 15e-9, "not short"),
    (("vco", "vctrl_v"), [0.3, 0.36, 0.42, 0.48, 0.54, 0.6, 0.6, 0.72, 0.78, 0.84, 0.9], "vco.vctrl_v: not increasing"),
    (("vco", "freq_hz"), [[1e8] * 11] * 3, "3 rows where 4"),
    (("cp", "up_a"), "24e-6", "expected a list"),
    (("cal", "vcal_v"), [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9], "7 values where 8"),
    (("cal", "vcal_v"), [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.3], "above vdd"),
    (("cal", "settle_pd_s"), 3e-8, "not after the bias starts"),
    (("extra",), 1, "unknown key 'extra'"),
    (("lf", "r_trim"), [1, 2], "unknown key 'r_trim'"),
])
def test_wrong_value_fails(data, path, value, message):
    with pytest.raises(ParameterError, match=message):
        validate(_broken(data, path, value))


def test_wrong_shape_row_fails(data):
    broken = copy.deepcopy(data)
    broken["cp"]["up_a"][5] = broken["cp"]["up_a"][5][:-1]
    with pytest.raises(ParameterError, match=r"cp.up_a\[5\]: 6 values where 7"):
        validate(broken)


def test_negative_current_fails(data):
    broken = copy.deepcopy(data)
    broken["cp"]["dn_a"][2][3] = -24e-6
    with pytest.raises(ParameterError, match=r"cp.dn_a\[2\]\[3\]: .* must be positive"):
        validate(broken)
