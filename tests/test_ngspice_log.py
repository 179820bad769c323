"""The runner's log check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402

DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"


def test_a_clean_run_passes(tmp_path):
    log = ngspice.simulate(tmp_path, "clean", DIVIDER + ".control\nop\nprint v(b)\n.endc", [])
    assert "v(b) = 5.0" in log


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "missing", DIVIDER + ".control\nop\nwrdata out.txt v(nothere)\n.endc", [])


def test_a_parse_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "garbled", DIVIDER + "r3 b\n.control\nop\n.endc", [])


def test_an_initial_condition_on_a_missing_node_fails(tmp_path):
    body = DIVIDER + "c1 b 0 1p\n.ic v(nothere)=0\n.control\ntran 1n 10n\n.endc"
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "badic", body, [])
