"""The pump's dc deck: each code's bits, and the currents read back from its sweeps."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pump  # noqa: E402
from harness import ngspice  # noqa: E402

VDD = 1.2


@pytest.fixture
def deck(tmp_path, monkeypatch):
    """Runs run_dc against a stand-in for ngspice that writes each sweep's file from the code bits
    set when the sweep starts: up sources (k + 1) uA, dn sinks 1.5 (k + 1) uA, vbuf is vctrl + 1 mV."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(name, body, **_):
        decks.append(body)
        bits = {}
        sweep = None
        for line in body.splitlines():
            alter = re.match(r"alter vic(\d)_s dc = (\S+)", line)
            if alter:
                bits[int(alter[1])] = float(alter[2]) > 0.5 * VDD
            match = re.match(r"dc vc (\S+) (\S+) (\S+)", line)
            if match:
                lo, hi, step = map(float, match.groups())
                sweep = np.arange(lo, hi, step)
            written = re.match(r"wrdata (dc_(up|dn|idle)_\d\.txt) (\S+)", line)
            if written:
                k = sum(bits[bit] << bit for bit in range(3))
                value = {"up": (k + 1) * 1e-6 + 0 * sweep, "dn": -1.5 * (k + 1) * 1e-6 + 0 * sweep,
                         "idle": sweep + 1e-3}[written[2]]
                rows = "\n".join(f"{v:.9e} {x:.9e}" for v, x in zip(sweep, value))
                (tmp_path / written[1]).write_text(f"v-sweep {written[3]}\n{rows}\n")
        return ""

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_one_deck_every_code(deck):
    dc = pump.run_dc(VDD)
    assert len(deck) == 1
    assert sorted(dc) == list(range(8))
    for k in range(8):
        assert dc[k]["up"] == pytest.approx((k + 1) * 1e-6)
        assert dc[k]["dn"] == pytest.approx(1.5 * (k + 1) * 1e-6)
        assert dc[k]["vbuf"] - dc[k]["v"] == pytest.approx(1e-3)
        assert dc[k]["v"][0] == pytest.approx(0.25 * VDD)
        assert dc[k]["v"][-1] == pytest.approx(0.75 * VDD)
        assert len(dc[k]["v"]) == 21


def test_code_error_of_the_read_back_currents(deck):
    dc = pump.run_dc(VDD)
    assert pump.code_linearity(dc) == pytest.approx(0.0, abs=1e-9)
    dc[5]["dn"] = dc[5]["dn"] * 1.02
    assert pump.code_linearity(dc) == pytest.approx(2.0, rel=1e-6)
    dc[3]["up"] = dc[3]["up"] * 0.97
    assert pump.code_linearity(dc) == pytest.approx(3.0, rel=1e-6)


def test_a_missing_sweep_fails(deck, tmp_path, monkeypatch):
    original = ngspice.run

    def run(name, body, **kwargs):
        result = original(name, body, **kwargs)
        (tmp_path / "dc_dn_6.txt").unlink()
        return result

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationFailed, match="dc_dn_6"):
        pump.run_dc(VDD)
