"""Bench flow: the logic through ORFS, then OpenSTA on the routed design at each Liberty corner."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness.cost import measured  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "illoc_ctrl" / "base"
# One corner loaded at a time, slow first
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

_STA_LINE = re.compile(r"^illoc_sta setup (\S+) hold (\S+) unannotated (\d+)$")
_NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
_DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


class FlowFailed(RuntimeError):
    """The flow or the timing run did not finish, or a report is missing or unreadable."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowFailed(f"no report {path}")
    return path.read_text(errors="replace")


def sta_result(log):
    """(setup, hold) in ns from one OpenSTA run's log.

    The log must hold exactly one result line and nothing else but the empty lines; a warning,
    an error or a drive without parasitics fails.
    """
    found = []
    for line in log.splitlines():
        if not line.strip():
            continue
        match = _STA_LINE.match(line.strip())
        if not match:
            raise FlowFailed(f"OpenSTA printed a line that is not a result: {line.strip()!r}")
        setup, hold, unannotated = match.groups()
        if not (_NUMBER.match(setup) and _NUMBER.match(hold)):
            raise FlowFailed(f"OpenSTA's slack is not a number: {line.strip()!r}")
        if int(unannotated):
            raise FlowFailed(f"{unannotated} loaded nets have no parasitics")
        found.append((float(setup), float(hold)))
    if len(found) != 1:
        raise FlowFailed(f"OpenSTA printed {len(found)} result lines, expected one")
    return found[0]


def worst(by_corner):
    """Worst setup and hold slack over the corners: {corner: (setup, hold)} to (setup, hold)."""
    if not by_corner:
        raise FlowFailed("no corner was timed")
    return min(s for s, _ in by_corner.values()), min(h for _, h in by_corner.values())


def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count in the log, which the report must match."""
    counts = _DRT_COUNT.findall(log)
    if not counts:
        raise FlowFailed("the route log holds no violation count from the detailed router")
    listed = len(re.findall(r"(?m)^violation type:", drc_report))
    stray = [line for line in drc_report.splitlines()
             if line.strip() and not re.match(r"^(violation type:|\s+srcs:|\s+bbox = )", line)]
    if stray:
        raise FlowFailed(f"the router's DRC report has a line that is not a violation: {stray[0]!r}")
    if listed != int(counts[-1]):
        raise FlowFailed(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(log):
    """Net plus pin violations of the last antenna check in the route log."""
    net, pin = None, None
    for _, count, kind in _ANTENNA.findall(log):
        if kind == "net":
            net = int(count)
        else:
            pin = int(count)
    if net is None or pin is None:
        raise FlowFailed("the route log holds no antenna check")
    return net + pin


def run_flow(folder):
    """Run flow/run.sh; returns (wall, cpu) seconds, cpu being user plus system of every process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), "timing"], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise FlowFailed(f"flow/run.sh failed (exit {done.returncode}); see {folder / 'flow.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def time_corner(folder, corner):
    out = folder / corner
    out.mkdir(parents=True, exist_ok=True)
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowFailed(f"no Liberty {liberty}")
    env = dict(os.environ, ILLOC_RESULTS=str(WORK / "results" / DESIGN), ILLOC_OUT=str(out),
               ILLOC_LIBERTY=str(liberty))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                          cwd=out, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / "sta.log").write_text(log)
    if done.returncode != 0:
        raise FlowFailed(f"OpenSTA at {corner} failed (exit {done.returncode}); see {out / 'sta.log'}")
    for name in ("check_setup.rpt", "electrical.rpt"):
        text = read(out / name)
        if text.strip():
            raise FlowFailed(f"{corner}: {name} is not empty: {text.strip().splitlines()[0]!r}")
    return sta_result(log)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowFailed("SIGNOFF_DIR is not set: run this bench through 'signoff sim signoff/illoc.toml flow'")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    wall, cpu = run_flow(folder)

    slacks = {corner: time_corner(folder, corner) for corner in LIBERTY}
    setup, hold = worst(slacks)

    route_log = read(WORK / "logs" / DESIGN / "5_2_route.log")
    drc = route_violations(route_log, read(WORK / "reports" / DESIGN / "5_route_drc.rpt"))
    antennas = antenna_violations(route_log)

    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("violations", drc + antennas)
    for corner, (corner_setup, corner_hold) in slacks.items():
        figure(f"setup_slack_{corner}_ns", corner_setup)
        figure(f"hold_slack_{corner}_ns", corner_hold)
    figure("drc_violations", drc)
    figure("antenna_violations", antennas)
    figure("flow_wall_s", wall)
    figure("flow_cpu_s", cpu)


def main():
    with measured():
        try:
            bench()
        except FlowFailed as error:
            print(f"bench failed: {error}", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    main()
