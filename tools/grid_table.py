"""The model bench's figures over the corner grid, as a table (make grid)."""

import re
import sys
import tomllib
from pathlib import Path

MODULI = range(8, 13)
# per-N figures of the model bench, each printed once an N with the block's N as its suffix
SUFFIXED = ("codes", "kvco_local_over_table")
# row of the specification for each figure printed once an N without a suffix
ROWS = {"bw_mhz": "model.bw_mhz", "pm_deg": "model.pm_deg", "lock_us": "model.lock_us"}
LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class GridError(RuntimeError):
    """A run's log is missing, failed, or lacks a figure."""


def corners(config):
    """(name, description) of each corner of a sweep configuration, in its order."""
    found = []
    for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
        passives = f", passives {corner['res']}" if "res" in corner else ""
        found.append((corner["name"], f"{corner['process']} {corner['vdd']:g} V {corner['temp']:g} C{passives}"))
    if not found:
        raise GridError(f"{config} names no corner")
    return found


def limits(path):
    """{figure: (min, max)} for the rows of ROWS, from the limits file; a missing row raises."""
    rows = {row["figure"]: (row.get("min"), row.get("max")) for row in tomllib.loads(Path(path).read_text())["spec"]}
    missing = [figure for figure in ROWS.values() if figure not in rows]
    if missing:
        raise GridError(f"{path} has no row for {', '.join(missing)}")
    return {name: rows[figure] for name, figure in ROWS.items()}


def parse(log):
    """{N: {figure: value}} from one model bench log.

    Each N's block starts at bw_mhz. Its N comes from the suffixes of the figures in it, which
    must agree. A line 'name = value' with a value that is not a number raises, as does a
    failed bench or a figure missing at any N.
    """
    if "bench failed" in log:
        raise GridError(next(line for line in log.splitlines() if "bench failed" in line))
    blocks = []
    for number, line in enumerate(log.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if not NUMBER.match(text):
            raise GridError(f"line {number}: '{line.strip()}' is not a number")
        if name == "bw_mhz":
            blocks.append({})
        if blocks:
            blocks[-1][name] = float(text)

    runs = {}
    for block in blocks:
        suffixes = {int(found[1]) for name in block if (found := re.search(r"_n(\d+)(_|$)", name))}
        if len(suffixes) != 1:
            raise GridError(f"a block of figures names N = {sorted(suffixes) or 'none'}")
        n = suffixes.pop()
        if n in runs:
            raise GridError(f"N = {n} is printed twice")
        figures = {name: block.get(name) for name in ROWS}
        figures.update({name: block.get(f"{name}_n{n}") for name in SUFFIXED})
        lost = [name for name, value in figures.items() if value is None]
        if lost:
            raise GridError(f"N = {n} has no {', '.join(lost)}")
        runs[n] = figures
    lost = [n for n in MODULI if n not in runs]
    if lost:
        raise GridError(f"no figures for N = {', '.join(map(str, lost))}")
    return runs


def misses(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def codes(value):
    """band, k, rt from the bench's 100 band + 10 k + rt."""
    code = int(round(value))
    return code // 100, code // 10 % 10, code % 10


def span(values):
    low, high = min(values), max(values)
    return f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"


def bounds_text(bounds):
    low, high = bounds
    if low is not None and high is not None and low > 0:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


def table(folder, config, limits_path):
    """The table's text, and the list of figures outside their rows."""
    bounds = limits(limits_path)
    grid = []
    for name, about in corners(config):
        log = Path(folder) / "spec" / "model" / name / "command.log"
        if not log.is_file():
            raise GridError(f"{log} is missing")
        try:
            grid.append((name, about, parse(log.read_text())))
        except GridError as error:
            raise GridError(f"{name}: {error}") from error

    lines = ["| Corner | Crossing | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Kvco local / table |",
             "|---|---|---|---|---|---|",
             f"| Row | | {bounds_text(bounds['bw_mhz'])} | {bounds_text(bounds['pm_deg'])} "
             f"| {bounds_text(bounds['lock_us'])} | |"]
    for name, about, runs in grid:
        column = {figure: [runs[n][figure] for n in MODULI] for figure in (*ROWS, "kvco_local_over_table")}
        lines.append(f"| {name} | {about} | {span(column['bw_mhz'])} | {span(column['pm_deg'])} "
                     f"| {span(column['lock_us'])} | {span(column['kvco_local_over_table'])} |")

    lines += ["", "| Corner | N | Bandwidth (MHz) | Phase margin (deg) | Lock (us) | Band, k, rt | Kvco local / table |",
              "|---|---|---|---|---|---|---|"]
    failed = []
    for name, about, runs in grid:
        for n in MODULI:
            figures = runs[n]
            cells = []
            for figure in ROWS:
                text = f"{figures[figure]:.2f}"
                if misses(figures[figure], bounds[figure]):
                    text += " (miss)"
                    failed.append(f"{name} N = {n}: {figure} = {figures[figure]:.3g} against {bounds_text(bounds[figure])}")
                cells.append(text)
            band, k, rt = codes(figures["codes"])
            lines.append(f"| {name} | {n} | {' | '.join(cells)} | {band}, {k}, {rt} "
                         f"| {figures['kvco_local_over_table']:.3f} |")
    lines += ["", "Figures outside their rows: " + ("none" if not failed else str(len(failed)))]
    lines += [f"- {text}" for text in failed]
    return "\n".join(lines) + "\n", failed


def main(folder, config, limits_path):
    """Print the table; exit 1 on a missing or garbled run, 3 when a figure misses its row."""
    try:
        text, failed = table(folder, config, limits_path)
    except (GridError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"grid_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 3 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: grid_table.py RUN_FOLDER CONFIG LIMITS")
    sys.exit(main(*sys.argv[1:]))
