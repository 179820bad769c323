"""The lock detector on synthetic fb counts of known frequency offset (Icarus, cocotb)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
    runner = get_runner("icarus")
    folder = tmp_path_factory.mktemp("lock_detect")
    runner.build(sources=[ROOT / "rtl" / "illoc_lock_detect.sv"], hdl_toplevel="illoc_lock_detect",
                 build_dir=folder, timescale=("1ns", "1ps"), log_file=folder / "build.log")
    return runner, folder


def stream(built, offset, cycles):
    runner, folder = built
    out = folder / f"offset_{offset}.json"
    runner.test(test_module="lock_detect_tb", hdl_toplevel="illoc_lock_detect", build_dir=folder,
                test_dir=folder, seed=1, log_file=folder / f"offset_{offset}.log",
                extra_env={"LOCK_OFFSET": str(offset), "LOCK_CYCLES": str(cycles), "LOCK_OUT": str(out)})
    return json.loads(out.read_text())


def test_exact_count_locks_after_128_cycles_and_holds(built):
    events = stream(built, 0.0, 1000)
    assert events["found"] and 127 <= events["found"][0] <= 132
    assert events["lost"] == []


def test_half_percent_locks_then_loses(built):
    """A 0.5% offset slips one count in 200 cycles: lock is found, then lost at a slip of two."""
    events = stream(built, 0.005, 1500)
    assert events["found"] and events["lost"]
    assert 200 <= events["lost"][0] - events["found"][0] <= 400


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_two_percent_never_holds_lock(built, offset):
    """One count in 50 cycles: the window of three counts can hold for 128 cycles, but the slip
    of two that follows within 100 cycles takes lock away again, every time."""
    events = stream(built, offset, 1500)
    assert len(events["lost"]) == len(events["found"])
    assert all(0 < lost - found <= 100 for found, lost in zip(events["found"], events["lost"]))


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_three_percent_never_locks(built, offset):
    events = stream(built, offset, 1500)
    assert events["found"] == []
