"""The trim table: its generator, its file and its use."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402

TABLE = ROOT / "rtl" / "illoc_trim_table.svh"


def test_committed_table_is_what_make_trim_writes(regenerate):
    assert regenerate("trim", "model.trim", "rtl/illoc_trim_table.svh") == TABLE.read_text()


def test_file_reads_back_to_the_generated_table():
    assert trim.read(TABLE) == trim.generate()


def test_bin_zero_sits_in_the_low_bits():
    table = trim.Table(edges=(37, 200), k=(7, 0), rt=(3, 1))
    text = trim.render(table)
    assert "TRIM_EDGE = {12'd200, 12'd37};" in text
    assert "TRIM_K    = {3'd0, 3'd7};" in text
    assert "TRIM_RT   = {2'd1, 2'd3};" in text


def test_design_point_gets_its_codes():
    # Kvco/N = 46 MHz/V at 1.2 V: dc = 4 Kvco vdd / fref = 35.3 counts at N = 8, 53.0 at N = 12.
    # With the PFD's gain of 1.09 the loop needs Icp R 0.92 of the design's 3 units: k = 1, rt = 3.
    table = trim.read(TABLE)
    assert trim.apply(table, 35, 8) == (1, 3)
    assert trim.apply(table, 53, 12) == (1, 3)


def test_least_edge_and_dead_ring():
    table = trim.read(TABLE)
    assert table.edges[0] == 37                       # x = 9.25, Kvco/N = 12.0 MHz/V at 1.2 V
    # 32 dc >= 37 N: at N = 8 dc = 9 fails and 10 passes, at N = 12 dc = 13 fails and 14 passes.
    assert trim.apply(table, 9, 8) is None
    assert trim.apply(table, 10, 8) is not None
    assert trim.apply(table, 13, 12) is None
    assert trim.apply(table, 14, 12) is not None
    lowest = max(i for i, edge in enumerate(table.edges) if edge <= 32 * 10 // 8)
    assert trim.apply(table, 10, 8) == (table.k[lowest], table.rt[lowest])
    assert trim.apply(table, 0, 10) is None


def test_count_exactly_on_an_edge_takes_that_bin():
    table = trim.read(TABLE)
    assert all(b > a for a, b in zip(table.edges, table.edges[1:]))
    on_edges = [i for i, edge in enumerate(table.edges) if edge % 4 == 0]
    assert len(on_edges) >= 3
    for i in on_edges:
        dc = table.edges[i] // 4                    # 32 dc = edge N at N = 8
        assert trim.apply(table, dc, 8) == (table.k[i], table.rt[i])
        below = max((j for j, edge in enumerate(table.edges) if edge <= 4 * (dc - 1)), default=None)
        expected = None if below is None else (table.k[below], table.rt[below])
        assert trim.apply(table, dc - 1, 8) == expected


def test_vdd_cancels_in_the_loop_gain():
    x = 35.0
    low = trim.icp(2, 1.14) * trim.kvco_n_of(x, 1.14)
    high = trim.icp(2, 1.26) * trim.kvco_n_of(x, 1.26)
    assert low == pytest.approx(high, rel=1e-12)


def test_predicted_range_holds_bandwidth_and_margin():
    x, f3db, pm = trim.predicted(trim.read(TABLE))
    assert x[0] == pytest.approx(9.25) and x[-1] >= trim.x_of(170e6)
    # k = 0, rt = 0 is the least loop gain, and with the PFD's 1.09 it holds 15% up to 166 MHz/V;
    # the ring's largest Kvco/N is near 90 MHz/V (ff, N = 8)
    held = x <= trim.x_of(166e6)
    assert np.all(np.abs(f3db[held] / 2.0e6 - 1) < 0.15)
    assert np.all(np.abs(f3db[~held] / 2.0e6 - 1) < 0.18)
    assert np.all(pm >= 60.0)
