"""Each bench's wall and CPU time in a sign-off run, from the figures its runs printed.

usage: python tools/cost.py [build/signoff]

Reads build/signoff/NAME/spec/BENCH/CORNER/command.log and the planted faults' reruns under
build/signoff/NAME/faults/FAULT/run/spec/. A command bench's run without both figures is listed as
unread and makes the exit status 1. A deck bench (run.log, ngspice started by signoff) prints no
CPU time: its wall time is read from its log's start and end times, and it adds no CPU.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURES = ("bench_wall_min", "bench_cpu_min")


def read(log):
    """(wall, cpu) minutes from a bench's command.log, or None where a figure is missing."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
        if not match:
            return None
        found[name] = float(match[1])
    return found["bench_wall_min"], found["bench_cpu_min"]


def deck_run(log):
    """(wall, 0) minutes of a deck bench's run from its command file's and log's times."""
    start = log.with_name(log.name + ".cmd")
    if not start.is_file():
        return None
    return (log.stat().st_mtime - start.stat().st_mtime) / 60, 0.0


def runs(spec):
    """{bench: {corner: (wall, cpu) or None}} under one spec folder, and the deck benches' names."""
    table, decks = defaultdict(dict), set()
    for log in sorted(spec.glob("*/*/command.log")):
        table[log.parent.parent.name][log.parent.name] = read(log)
    for log in sorted(spec.glob("*/*/run.log")):
        if not (log.parent / "command.log").exists():
            table[log.parent.parent.name][log.parent.name] = deck_run(log)
            decks.add(log.parent.parent.name)
    return table, decks


def report(title, table, decks=()):
    """Print one table; returns (wall sum, cpu sum, unread runs)."""
    print(f"\n{title}")
    print(f"| bench | runs | longest wall (min) | wall summed (min) | CPU summed (min) |")
    print("|---|---|---|---|---|")
    unread, rows = [], []
    for bench, corners in table.items():
        read_ok = {corner: v for corner, v in corners.items() if v is not None}
        unread += [f"{bench}/{corner}" for corner, v in corners.items() if v is None]
        walls = [w for w, _ in read_ok.values()]
        cpus = [c for _, c in read_ok.values()]
        rows.append((sum(cpus), bench, len(corners), max(walls, default=0.0), sum(walls), len(read_ok)))
    wall_total = cpu_total = 0.0
    for cpu, bench, count, longest, wall, read_count in sorted(rows, reverse=True):
        gap = "" if read_count == count else f" ({count - read_count} unread)"
        cpu_text = "deck, not printed" if bench in decks else f"{cpu:.1f}"
        print(f"| {bench} | {count}{gap} | {longest:.1f} | {wall:.1f} | {cpu_text} |")
        wall_total += wall
        cpu_total += cpu
    cpu_text = f"{cpu_total:.1f}" + (" (command benches)" if decks else "")
    print(f"| all | {sum(r[2] for r in rows)} | | {wall_total:.1f} | {cpu_text} |")
    return wall_total, cpu_total, unread


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    configs = sorted(path for path in root.glob("*") if (path / "spec").is_dir())
    if not configs:
        print(f"cost: no sign-off run under {root}")
        return 1
    unread = []
    for config in configs:
        *_, missing = report(f"{config.name}: benches", *runs(config / "spec"))
        unread += [f"{config.name}/spec/{name}" for name in missing]
        faults = defaultdict(dict)
        for fault in sorted((config / "faults").glob("*/run/spec")):
            for bench, corners in runs(fault)[0].items():
                for corner, value in corners.items():
                    faults[f"{fault.parent.parent.name} ({bench})"][corner] = value
        if faults:
            *_, missing = report(f"{config.name}: planted faults' reruns", faults)
            unread += [f"{config.name}/faults/{name}" for name in missing]
    if unread:
        print("\ncost: no time figures in " + ", ".join(unread))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
