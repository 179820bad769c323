"""The grid table on known model bench logs."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import grid_table as g  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "grid_model.log").read_text()
CONFIG = CASES / "grid_two_corners.toml"
LIMITS = ROOT / "signoff" / "illoc.limits.toml"


def blocks(log):
    """The log's header, its five N blocks and its tail."""
    lines = log.splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines) if line.startswith("bw_mhz")]
    tail = next(i for i, line in enumerate(lines) if line.startswith("outside_"))
    cuts = starts + [tail]
    return "".join(lines[:starts[0]]), ["".join(lines[a:b]) for a, b in zip(cuts, cuts[1:])], "".join(lines[tail:])


def grid(tmp_path, slow, typical=LOG):
    for name, log in (("slow", slow), ("typical", typical)):
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return tmp_path


def test_parse_reads_each_n():
    runs = g.parse(LOG)
    assert sorted(runs) == [8, 9, 10, 11, 12]
    assert runs[8] == {"bw_mhz": 2.10, "pm_deg": 61.9, "lock_us": 19.56, "codes": 112, "kvco_local_over_table": 0.985}
    assert runs[12]["lock_us"] == 20.70
    assert g.codes(runs[10]["codes"]) == (1, 2, 2)
    assert g.codes(301) == (3, 0, 1)


def test_limits_come_from_the_rows():
    assert g.limits(LIMITS) == {"bw_mhz": (1.5, 2.5), "pm_deg": (55, None), "lock_us": (0, 30)}


def test_span_takes_least_and_largest_in_either_order():
    assert g.span([1.0, 2.5, 2.0]) == "1.00 to 2.50"
    assert g.span([2.5, 1.0, 2.0]) == "1.00 to 2.50"
    assert g.span([2.0, 2.0]) == "2.00"


def test_table_of_two_corners(tmp_path):
    text, failed = g.table(grid(tmp_path, LOG), CONFIG, LIMITS)
    assert failed == []
    assert "| slow | ss 1.14 V -40 C, passives wcs | 2.07 to 2.29 | 61.60 to 61.90 | 19.56 to 20.70 | 0.98 to 1.03 |" in text
    assert "| typical | tt 1.2 V 27 C |" in text
    assert "| slow | 10 | 2.29 | 61.70 | 20.12 | 1, 2, 2 | 1.012 |" in text
    assert "| Row | | 1.5 to 2.5 | at least 55 | at most 30 | |" in text
    assert text.rstrip().endswith("Figures outside their rows: none")


def test_blocks_in_reverse_order_give_the_same_table(tmp_path):
    head, parts, tail = blocks(LOG)
    reverse = head + "".join(reversed(parts)) + tail
    assert g.parse(reverse) == g.parse(LOG)
    forward, _ = g.table(grid(tmp_path / "forward", LOG), CONFIG, LIMITS)
    backward, _ = g.table(grid(tmp_path / "backward", reverse), CONFIG, LIMITS)
    assert forward == backward


@pytest.mark.parametrize("old, new, figure", [
    ("bw_mhz = 2.07\n", "bw_mhz = 1.49\n", "bw_mhz"),
    ("bw_mhz = 2.07\n", "bw_mhz = 2.51\n", "bw_mhz"),
    ("pm_deg = 61.6\n", "pm_deg = 54.9\n", "pm_deg"),
    ("lock_us = 19.58\n", "lock_us = 30.2\n", "lock_us"),
])
def test_figure_outside_its_row_is_listed(tmp_path, old, new, figure):
    assert old in LOG
    text, failed = g.table(grid(tmp_path, LOG.replace(old, new)), CONFIG, LIMITS)
    assert failed == [f"slow N = 9: {figure} = {float(new.split('=')[1]):.3g} against "
                      + g.bounds_text(g.limits(LIMITS)[figure])]
    assert "(miss)" in text and "Figures outside their rows: 1" in text
    assert g.main(tmp_path, CONFIG, LIMITS) == 3


@pytest.mark.parametrize("old, new", [
    ("kvco_local_over_table_n10 = 1.012\n", ""),
    ("codes_n11 = 122\n", ""),
    ("pm_deg = 61.6\n", "pm_deg = 6l.6\n"),
    ("lock_us = 20.7\n", "lock_us = \n"),
    ("fc_mhz_n12 = 1.3\n", "fc_mhz_n11 = 1.3\n"),
    ("outside_bw_trimmed_mhz = 2.28\n", "bench failed: band 0 at 0.2 vdd: 2 edges in the window\n"),
])
def test_missing_or_garbled_figure_fails(tmp_path, old, new):
    assert old in LOG
    with pytest.raises(g.GridError):
        g.parse(LOG.replace(old, new))
    assert g.main(grid(tmp_path, LOG.replace(old, new)), CONFIG, LIMITS) == 1


def test_missing_n_fails():
    head, parts, tail = blocks(LOG)
    with pytest.raises(g.GridError, match="N = 11"):
        g.parse(head + "".join(parts[:3] + parts[4:]) + tail)
    with pytest.raises(g.GridError, match="twice"):
        g.parse(head + "".join(parts + parts[:1]) + tail)


def test_missing_log_fails(tmp_path):
    folder = grid(tmp_path, LOG)
    shutil.rmtree(folder / "spec" / "model" / "typical")
    assert g.main(folder, CONFIG, LIMITS) == 1
    assert g.main(tmp_path / "nowhere", CONFIG, LIMITS) == 1
