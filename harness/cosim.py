"""The calibration logic in Icarus around the loop model, through cocotb."""

import copy
import json
import sys
from pathlib import Path

from model import smallsignal
from model.params import load

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SEED = 1
CYCLES = 1800            # 36 us: past the 30 us row, so a slow lock is measured rather than cut


class CosimFailed(RuntimeError):
    """The logic's simulation did not run or did not write its result."""


def build(folder):
    from cocotb_tools.runner import get_runner

    # The runner hands its own sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    sources = sorted(RTL.glob("*.sv"))
    tables = [RTL / "illoc_trim_table.svh", RTL / "illoc_band_table.svh"]
    if not sources or not all(table.is_file() for table in tables):
        raise CosimFailed(f"no logic sources, trim table or band table in {RTL}")
    runner = get_runner("icarus")
    build_dir = Path(folder) / "rtl_build"
    runner.build(sources=sources, includes=[RTL], hdl_toplevel="illoc_ctrl", build_dir=build_dir,
                 timescale=("1ns", "1ps"), always=True, log_file=Path(folder) / "rtl_build.log")
    return runner, build_dir


def run(built, folder, case):
    """Run one case; returns the result the cocotb test wrote. Each call has its own copy of the
    runner, which keeps its settings on itself, so cases can run in parallel threads."""
    runner, build_dir = copy.copy(built[0]), built[1]
    folder = Path(folder) / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "result.json"
    out.unlink(missing_ok=True)
    env = {"ILLOC_CASE": json.dumps(case), "ILLOC_OUT": str(out)}
    try:
        runner.test(test_module="harness.closed_loop_tb", hdl_toplevel="illoc_ctrl", build_dir=build_dir,
                    test_dir=folder, extra_env=env, seed=SEED, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:    # a failed cocotb test raises here; its result file says why
        if not out.is_file():
            raise CosimFailed(f"case {case['name']}: the simulation failed ({error}); see {folder / 'sim.log'}")
    if not out.is_file():
        raise CosimFailed(f"case {case['name']}: no result written; see {folder / 'sim.log'}")
    return json.loads(out.read_text())


def lock_case(params_path, n, name=None):
    return {"name": name or f"lock_n{n}", "params": str(params_path), "writes": [[1, n - 8]],
            "cycles": CYCLES, "stop_at_lock": True, "stop_at_fail": True, "read_at_end": [7]}


def trimmed(params, result, n):
    """The loop the logic left: small-signal figures at its band and codes, and untrimmed at k = 2, rt = 1."""
    final = result["final"]
    band, k, rt = final["band"], final["k"], final["rt"]
    after = smallsignal.loop_at(params, band, k, rt, n).figures()
    before = smallsignal.loop_at(params, band, 2, 1, n).figures()
    level = params.lock_level(band, n)
    return {"band": band, "k": k, "rt": rt, "after": after, "untrimmed": before, "level": level,
            "kvco": params.kvco(level, band)}


def table_kvco(dc, vdd, fref):
    """The gain the trim table assumed from the count difference: dc = 4 Kvco vdd / fref."""
    return dc * fref / (4 * vdd)


def lock_time_us(result):
    ups = result["trace"]["lock_up"]
    return float(ups[0]) if ups else float("nan")


def load_params(path):
    return load(path)

