"""The logic bench's judge of the trim's gain against the ring's slope at the lock level."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from harness import cosim  # noqa: E402
from model import trim  # noqa: E402
from model.params import load  # noqa: E402

N = 12
BAND = 1


@pytest.fixture(scope="module")
def params():
    return load(ROOT / "tests" / "cases" / "params_tt.json")


def result(params, dc_scale=1.0, band=BAND, reads=True, lock=1):
    """A locked run whose dc is dc_scale times what the slope at the lock level gives."""
    kvco = params.kvco(params.lock_level(BAND, N), BAND)
    exact = 4 * kvco * params.vdd / params.fref
    k, rt = trim.apply(trim.read(ROOT / "rtl" / "illoc_trim_table.svh"), round(exact), N)
    return {"lock": lock, "cal_fail": 0, "final": {"band": band, "k": k, "rt": rt},
            "trace": {"lock_up": [20.0]}, "reads": {"7": [round(exact * dc_scale)]} if reads else {}}


def test_dc_from_the_local_slope_passes(params):
    assert logic.local_gain(result(params), params, N, BAND) is None


def test_the_table_kvco_is_four_counts_a_step_of_vdd_over_fref(params):
    # 40 counts at 1.2 V and 50 MHz: 40 x 50e6 / 4.8 = 416.7 MHz/V
    assert cosim.table_kvco(40, 1.2, 50e6) == pytest.approx(416.67e6, rel=1e-4)


@pytest.mark.parametrize("scale", [0.5, 0.8, 1.25, 2.0])
def test_dc_off_the_slope_misses(params, scale):
    reason = logic.local_gain(result(params, dc_scale=scale), params, N, BAND)
    assert reason is not None and "local Kvco" in reason


def test_dc_within_a_tenth_passes_both_ways(params):
    for scale in (0.92, 1.08):
        assert logic.local_gain(result(params, dc_scale=scale), params, N, BAND) is None


def test_other_band_misses(params):
    reason = logic.local_gain(result(params, band=2), params, N, BAND)
    assert reason is not None


def test_missing_dc_misses(params):
    assert logic.local_gain(result(params, reads=False), params, N, BAND) == "dc read back as None"


def test_no_lock_misses(params):
    assert logic.local_gain(result(params, lock=0), params, N, BAND).startswith("no lock")
