"""Bench gate: the output gate through oe, pd and a reset at eight phases of the ring, at 600 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice, tune  # noqa: E402

PHASES = 8               # events a ring period apart by eighths
LATENCY = 3              # in periods: two flops, and one more for a sample missed in the first flop's setup window
HOLD = 5                 # in periods between oe events, so each window shows two periods past the latency
PD_STOP = 5e-9           # after pd rises; see below
PD_HOLD = 12e-9          # pd high, long enough for the bias lines to come back to their pd rest
RESTART = 10e-9          # pd low before the next case: the ring's first edge, the retimer's two and two open
RESET_LOW = 4            # in periods from the ring's first edge after a reset's release to oe's rise
PHASE_SLIP = 1 / 32      # largest phase error of an event, in periods, against its aim
FREE = 24                # periods of the free run before its pd
STEP = 20e-12            # largest step of the free and cases runs, 83 a period

# The pd clamps take the ring's header lines to within 0.35 V of vdd 2.0, 2.8 and 3.9 ns after pd
# rises at ff, tt and ss (a run of the ring and its bias), and a stage then finishes the edge it
# has begun. PD_STOP leaves about one 600 MHz period for that edge.


def pwl(events, supply):
    """PWL text of a 0/1 control from [(time, level), ...], each edge centred on its time."""
    points = [(0.0, events[0][1] * supply)]
    for time, level in events[1:]:
        points += [(time - tune.T_EDGE / 2, points[-1][1]), (time + tune.T_EDGE / 2, level * supply)]
    return " ".join(f"{t:.9g} {u:.6g}" for t, u in points)


def after(edges, time, phase, period):
    """The time `phase` periods after the first edge at or after time.

    Past the last edge the train goes on by whole periods from it.
    """
    if not len(edges):
        raise ngspice.SimulationFailed("the free run has no edge of in")
    later = edges[edges >= time]
    if len(later):
        return float(later[0] + phase * period)
    return float(edges[-1] + np.ceil((time - edges[-1]) / period) * period + phase * period)


def schedule(edges, restart, period):
    """Times of the oe, pd and reset events: [(kind, k, begin, end)], from in's rising edges in the
    free run, before its pd (edges) and after its release (restart, in seconds from the release).

    oe falls at begin and rises at end, and pd rises at begin and falls at end. A reset lowers oe
    and raises pd at begin, lowers pd PD_HOLD later and raises oe at end.
    """
    cases, time = [], tune.SETTLE
    for k in range(PHASES):
        close = after(edges, time, k / PHASES, period)
        reopen = after(edges, close + HOLD * period, k / PHASES, period)
        cases.append(("oe", k, close, reopen))
        time = reopen + HOLD * period
    running = edges
    for k in range(PHASES):
        rise = after(running, time, k / PHASES, period)
        release = rise + PD_HOLD
        cases.append(("pd", k, rise, release))
        running = restart + release
        time = release + RESTART
    for k in range(PHASES):
        reset = after(running, time, k / PHASES, period)
        running = restart + reset + PD_HOLD
        reopen = after(running, reset + PD_HOLD, RESET_LOW + k / PHASES, period)
        cases.append(("reset", k, reset, reopen))
        time = reopen + HOLD * period
    return cases, time


def windows(cases, restart, period, stop):
    """The bench's windows from its cases: (open, closed, reset), each [(from, to), ...].

    The gate is open from three periods after oe rises, or after the ring's first edge once pd
    falls, to the next case. It is closed from three periods after oe falls, or PD_STOP after pd
    rises, until oe rises or pd falls. A reset's window runs from three periods after it until oe
    rises again, through the whole of pd and the restart.
    """
    if not len(restart):
        raise ngspice.SimulationFailed("the free run has no edge of in after its pd")
    opens, closed, resets = [(tune.SETTLE, cases[0][2] if cases else stop)], [], []
    for index, (kind, k, begin, end) in enumerate(cases):
        following = cases[index + 1][2] if index + 1 < len(cases) else stop
        if not begin < end <= following:
            raise ngspice.SimulationFailed(f"{kind} case {k}: events out of order")
        if kind == "oe":
            closed.append((begin + LATENCY * period, end))
            opens.append((end + LATENCY * period, following))
        elif kind == "pd":
            closed.append((begin + PD_STOP, end))
            opens.append((end + restart[0] + LATENCY * period, following))
        elif kind == "reset":
            resets.append((begin + LATENCY * period, end))
            opens.append((end + LATENCY * period, following))
        else:
            raise ngspice.SimulationFailed(f"unknown case {kind}")
    return opens, closed, resets


def bench():
    supply = ngspice.vdd()
    search = tune.Search(supply, "gate_search")
    band, vctrl, _ = search.locate()
    period_target = 1 / tune.TARGET

    # Free run and one pd: in's period and phase for the schedule. Most oe cases and the first pd
    # case come after the free run's pd, and there in's edges go on from its last edge by whole
    # periods. Every restart after the same pd hold runs alike, so the edges after this release
    # serve each later pd case.
    free_pd = tune.SETTLE + FREE * period_target * 1.05
    free_stop = free_pd + PD_HOLD + RESTART + 2 * period_target
    pd = pwl([(0.0, 1), (tune.T_PD + tune.T_EDGE / 2, 0), (free_pd, 1), (free_pd + PD_HOLD, 0)], supply)
    ngspice.run("gate_free", tune.deck(supply, vctrl, [(0.0, band)], free_stop, "gate_free", pd=pd, probes=("v(ckb)",),
                                      step=STEP))
    wave = ngspice.wrdata(ngspice.folder() / "gate_free.txt")
    rising = measure.edges(wave["time"], wave["v(ckb)"], supply / 2)
    running = rising[rising < free_pd - period_target]
    period = measure.period(running[running >= tune.SETTLE])
    restart = rising[rising > free_pd + PD_HOLD] - free_pd - PD_HOLD
    cases, stop = schedule(running, restart, period)
    opens, closed, resets = windows(cases, restart, period, stop)

    # cases in one run
    oe_events, pd_events = [(0.0, 1)], [(0.0, 1), (tune.T_PD + tune.T_EDGE / 2, 0)]
    for kind, _, begin, end in cases:
        if kind == "oe":
            oe_events += [(begin, 0), (end, 1)]
        elif kind == "pd":
            pd_events += [(begin, 1), (end, 0)]
        else:
            oe_events += [(begin, 0), (end, 1)]
            pd_events += [(begin, 1), (begin + PD_HOLD, 0)]
    text = tune.deck(supply, vctrl, [(0.0, band)], stop, "gate_cases", pd=pwl(pd_events, supply),
                     oe=pwl(oe_events, supply), probes=("v(ckb)", "v(out)"), step=STEP)
    ngspice.run("gate_cases", text)
    wave = ngspice.wrdata(ngspice.folder() / "gate_cases.txt")
    time, clock, out = wave["time"], wave["v(ckb)"], wave["v(out)"]
    clock_rising = measure.edges(time, clock, supply / 2)
    out_rising = measure.edges(time, out, supply / 2)

    # each event's phase against in's last rising edge before it
    for kind, k, begin, _ in cases:
        before = clock_rising[clock_rising <= begin]
        if not len(before):
            raise ngspice.SimulationFailed(f"{kind} case {k}: no edge of in before the event")
        phase = (begin - before[-1]) / period
        slip = (phase - k / PHASES + 0.5) % 1 - 0.5
        print(f"{kind} case {k}: at {begin * 1e9:.3f} ns, phase {phase:.3f}", file=sys.stderr)
        if abs(slip) > PHASE_SLIP:
            raise ngspice.SimulationFailed(f"{kind} case {k} fell at phase {phase:.3f} of in, not {k / PHASES:.3f}")

    # out must follow in once the gate is open
    for begin, end in opens:
        wanted = np.count_nonzero((clock_rising >= begin) & (clock_rising <= end - period / 2))
        found = np.count_nonzero((out_rising >= begin) & (out_rising <= end))
        if found < wanted:
            raise ngspice.SimulationFailed(f"out gave {found} of {wanted} rising edges from {begin * 1e9:.2f} to "
                                           f"{end * 1e9:.2f} ns with the gate open")

    # out's last edge after each reset, in periods
    out_edges = np.sort(np.concatenate([out_rising, measure.edges(time, out, supply / 2, rising=False)]))
    for kind, k, begin, end in cases:
        if kind == "reset":
            here = out_edges[(out_edges >= begin) & (out_edges < end)]
            last = f"{(here[-1] - begin) / period:.2f} periods" if len(here) else "none"
            print(f"reset case {k}: last edge on out {last} after the reset", file=sys.stderr)

    shortest, edges, high = measure.gate(time, out, supply / 2, period_target, closed, start=tune.SETTLE)
    _, reset_edges, reset_high = measure.gate(time, out, supply / 2, period_target, resets, start=tune.SETTLE)
    ngspice.figure("f_mhz", 1e-6 / period)
    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("search_runs", search.runs)
    ngspice.figure("min_pulse_pct", shortest)
    ngspice.figure("closed_edges", edges)
    ngspice.figure("reset_edges", reset_edges)
    ngspice.figure("rest_high", high + reset_high)


if __name__ == "__main__":
    ngspice.main(bench)
