"""The band search's weights: their generator, their file and the rule that reads them."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bands  # noqa: E402
from model.params import load, validate  # noqa: E402

TABLE = ROOT / "rtl" / "illoc_band_table.svh"


@pytest.fixture(scope="module")
def table():
    return bands.read(TABLE)


def test_committed_table_is_what_make_bands_writes(regenerate):
    assert regenerate("bands", "model.bands", "rtl/illoc_band_table.svh") == TABLE.read_text()


def test_entry_zero_sits_in_the_low_bits():
    text = bands.render(bands.Table(below=(1, 3, 5, 7), above=(2, 4, 6, 8)))
    assert "BAND_WEIGHT = {8'd8, 8'd7, 8'd6, 8'd5, 8'd4, 8'd3, 8'd2, 8'd1};" in text
    assert "[63:0]" in text


def test_file_reads_back(tmp_path):
    written = tmp_path / "table.svh"
    table = bands.Table(below=(119, 120, 124, 127), above=(130, 133, 136, 138))
    written.write_text(bands.render(table))
    assert bands.read(written) == table


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "garbled.svh"
    garbled.write_text(bands.HEADER + "\nlocalparam logic [63:0] BAND_WEIGHT = {8'd1, 8'd2};\n")
    with pytest.raises(ValueError):
        bands.read(garbled)
    foreign = tmp_path / "foreign.svh"
    foreign.write_text(bands.render(bands.Table((1,) * 4, (2,) * 4)).replace("model/bands.py", "by hand"))
    with pytest.raises(ValueError):
        bands.read(foreign)
    with pytest.raises(FileNotFoundError):
        bands.read(tmp_path / "none.svh")


def test_steps_of_a_known_curve():
    # a band of 100 MHz a tap step below the middle tap and 50 above it, at 1.2 V with taps 0.15 V apart
    data = json.loads((ROOT / "tests" / "cases" / "params_tt.json").read_text())
    vctrl = np.array(data["vco"]["vctrl_v"])
    middle = 0.6
    curve = np.where(vctrl < middle, 600e6 + (vctrl - middle) / 0.15 * 100e6, 600e6 + (vctrl - middle) / 0.15 * 50e6)
    data["vco"]["freq_hz"][0] = curve.tolist()
    step = bands.steps(validate(data))
    assert step[0, 0] == pytest.approx(100e6, rel=0.02)
    assert step[0, 1] == pytest.approx(50e6, rel=0.02)


def test_weights_fall_as_steps_grow():
    # twice the step on one side of one band gives half the weight there
    sets = [load(ROOT / "tests" / "cases" / f"params_{corner}.json") for corner in ("tt", "ss", "ff")]
    relative = bands.relative_steps(sets)
    table = bands.generate(sets)
    for band in range(4):
        assert table.below[band] == round(bands.SCALE / relative[band, 0])
        assert table.above[band] == round(bands.SCALE / relative[band, 1])
    # the curves bend over above the middle, so every step above is smaller than the one below
    assert all(above > below for below, above in zip(table.below, table.above))


class Flat:
    """A set whose band 2 stands still around the middle tap (a loaded set cannot, it must rise)."""
    corner = "flat"
    vcal = np.arange(8) * 0.15

    def frequency(self, vctrl, band):
        return 600e6 if band == 2 else 400e6 + 100e6 * band + 400e6 * vctrl


def test_band_that_does_not_rise_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bands.relative_steps([Flat()])


def test_tie_of_counts_goes_to_the_level_below_the_middle(table):
    # N = 12: 24-cycle target 36. Bands 2 and 3 read 34 and 38, each 16 off in eighths of a count;
    # band 2 is weighed above the middle, band 3 below.
    assert 16 * table.above[2] > 16 * table.below[3]
    assert bands.choose(table, [20, 28, 34, 38], 12) == 3


def test_a_count_nearer_decides_in_either_order(table):
    assert bands.choose(table, [20, 28, 35, 38], 12) == 2
    assert bands.choose(table, [20, 28, 34, 37], 12) == 3
    assert bands.choose(table, [20, 35, 44, 50], 12) == 1
    assert bands.choose(table, [30, 37, 44, 50], 12) == 1


def test_exact_count_wins_and_far_errors_are_capped(table):
    assert bands.choose(table, [24, 30, 36, 42], 12) == 2
    assert bands.choose(table, [24, 30, 40, 48], 8) == 0
    # every band more than 127 counts off weighs the same, so the lowest is kept
    assert bands.choose(table, [400, 500, 600, 700], 8) == 0


def test_table_keeps_nearer_levels_than_equal_weights():
    sets = [load(ROOT / "tests" / "cases" / f"params_{corner}.json") for corner in ("tt", "ss", "ff")]
    found = bands.agreement(sets, bands.read(TABLE), scales=np.linspace(0.85, 1.15, 31))
    cases, hits, mean, worst = found["table"]
    equal_cases, equal_hits, equal_mean, equal_worst = found["equal"]
    assert cases == equal_cases > 1000
    assert hits > equal_hits and mean < equal_mean
