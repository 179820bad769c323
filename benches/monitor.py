"""Bench monitor: the window monitor's trip points, hysteresis, power and load on vctrl."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402

LOW, HIGH = 2 / 8, 6 / 8      # the taps, as shares of vdd
SPAN = 0.03                   # each ramp runs from this far on one side of its tap to as far on the other
RATE = 1e3                    # ramp rate (V/s), 1 mV/us; see the benches document
SETTLE = 2e-6                 # at the start of each tap's pair of ramps
TRAVEL = 1e-6                 # from one tap's ramps to the other's
RAMP_STEP = 50e-9             # the ramps' largest time step, 0.05 mV
AVERAGE = 100e-9              # supply current is judged as means over this time
OVERDRIVE = 0.04              # the states' offsets from each tap
HOLD = 1.5e-6                 # each state with pd low
PD_HOLD = 10e-6               # the pd state: its floating nodes settle by leakage, slower than the rest
EDGE = 100e-9                 # vctrl's steps between states; C1 on vctrl allows nothing faster
SETTLED = 0.5e-6              # the end of each state, where levels are read
STATE_STEP = 50e-9
CAP_FREQ = 1e6
CAP_SHARES = [0.0, LOW, HIGH, 1.0]

# (name, output, tap, start offset, end offset, output's level at the start): for each tap a ramp
# across it and one back
RAMPS = [
    ("lo_on", "lo", LOW, SPAN, -SPAN, 0),
    ("lo_off", "lo", LOW, -SPAN, SPAN, 1),
    ("hi_on", "hi", HIGH, -SPAN, SPAN, 0),
    ("hi_off", "hi", HIGH, SPAN, -SPAN, 1),
]

# (name, vctrl as a tap's share of vdd plus an offset in V, pd, lo expected, hi expected)
STATES = [
    ("middle", (0.5, 0.0), 0, 0, 0),
    ("ground", (0.0, 0.0), 0, 1, 0),
    ("supply", (1.0, 0.0), 0, 0, 1),
    ("below the low tap", (LOW, -OVERDRIVE), 0, 1, 0),
    ("above the high tap", (HIGH, OVERDRIVE), 0, 0, 1),
    ("pd, vctrl below the low tap", (LOW, -OVERDRIVE), 1, 0, 0),
    ("pd released", (LOW, -OVERDRIVE), 0, 1, 0),
]

# The logic's input on lo and hi: the D pin of the kit's sg13g2_dfrbpq_1, the synchroniser's first
# flop, which is the gates of one NMOS and one PMOS of 0.42 / 0.13 um. They stand here as gates
# alone, since their drains left open made a node of no capacitance that stalled the time step.
LOGIC_INPUT = """xd{n}n 0 {n} 0 0 sg13_lv_nmos w=0.42u l=0.13u
xd{n}p vddl {n} vddl vddl sg13_lv_pmos w=0.42u l=0.13u"""

# With the default reltol and 100 ns steps the time step collapsed where a comparator switched in a
# third of the mismatch samples of an earlier cut; with this and 50 ns steps every sample runs.
TOLERANCE = ".option reltol=1e-4"

# The monitor's nodes that show that both decks hold the same mismatch sample
PROBES = ["v(xm.la)", "v(xm.lb)", "v(xm.ha)", "v(xm.hb)", "v(xm.lc)", "v(xm.hc)"]


def ramp_plan(vdd):
    """vctrl's PWL points for the ramps, and each ramp's (start, stop) time."""
    points, spans, time = [], [], 0.0
    for tap in (LOW, HIGH):
        pairs = [ramp for ramp in RAMPS if ramp[2] == tap]
        start = tap * vdd + pairs[0][3]
        if points:
            time += TRAVEL
        points += [(time, start), (time + SETTLE, start)]
        time += SETTLE
        for _, _, _, begin, end, _ in pairs:
            stop = time + abs(end - begin) / RATE
            points.append((stop, tap * vdd + end))
            spans.append((time, stop))
            time = stop
    return points, spans


def crossing(time, vin, out, vdd, span, start_level):
    """vin where out leaves its start level, once, within span = (start, stop) of time."""
    time, out = measure.waveform(time, out)
    vin = np.asarray(vin, float)
    if vin.shape != time.shape or not np.all(np.isfinite(vin)):
        raise measure.MeasureError("the ramp's input is not a finite column as long as its time")
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 3:
        raise measure.MeasureError("the ramp has too few samples")
    t, v = time[inside], out[inside]
    if (v[0] > vdd / 2) != bool(start_level):
        raise measure.MeasureError(f"the output starts {'high' if v[0] > vdd / 2 else 'low'}, "
                                   f"not {'high' if start_level else 'low'}")
    found = measure.edges(t, v, vdd / 2, rising=not start_level)
    back = measure.edges(t, v, vdd / 2, rising=bool(start_level))
    if len(found) != 1 or len(back):
        raise measure.MeasureError(f"the output crosses {len(found) + len(back)} times in the ramp, not once")
    return float(np.interp(found[0], time, vin))


def window(vdd, edges):
    """Figures from the four thresholds in V: lo_on (lo rises as vctrl falls), lo_off, hi_on (hi
    rises as vctrl rises) and hi_off. Each threshold is judged against its tap, j/8 vdd."""
    taps = {"lo_on": LOW * vdd, "lo_off": LOW * vdd, "hi_on": HIGH * vdd, "hi_off": HIGH * vdd}
    if set(edges) != set(taps):
        raise measure.MeasureError(f"the thresholds are {sorted(edges)}, not {sorted(taps)}")
    errors = {name: (edges[name] - taps[name]) * 1e3 for name in taps}
    hysteresis = {"lo": (edges["lo_off"] - edges["lo_on"]) * 1e3,
                  "hi": (edges["hi_on"] - edges["hi_off"]) * 1e3}
    figures = {f"{name}_mv": value for name, value in errors.items()}
    figures["offset_lo_mv"] = (errors["lo_on"] + errors["lo_off"]) / 2
    figures["offset_hi_mv"] = (errors["hi_on"] + errors["hi_off"]) / 2
    figures["trip_error_mv"] = max(abs(value) for value in errors.values())
    figures["hysteresis_lo_mv"] = hysteresis["lo"]
    figures["hysteresis_hi_mv"] = hysteresis["hi"]
    figures["hysteresis_min_mv"] = min(hysteresis.values())
    figures["hysteresis_max_mv"] = max(hysteresis.values())
    return figures


def state_plan(vdd):
    """vctrl's and pd's PWL points for the states, and each state's (start, stop) time."""
    vctrl, pd, spans, stop = [], [], [], 0.0
    for k, (_, (share, offset), down, _, _) in enumerate(STATES):
        start, stop = stop, stop + (PD_HOLD if down else HOLD)
        spans.append((start, stop))
        vctrl += [(start + (EDGE if k else 0.0), share * vdd + offset), (stop, share * vdd + offset)]
        pd += [(start + (1e-9 if k else 0.0), down * vdd), (stop, down * vdd)]
    return vctrl, pd, spans


def states(time, lo, hi, vdd, spans):
    """Each state's settled levels against the expected ones, and each output's delay from the
    state's start where it was to change. Returns (wrong levels, worst delay in s)."""
    time, lo = measure.waveform(time, lo)
    hi = np.asarray(hi, float)
    if len(spans) != len(STATES) or hi.shape != time.shape:
        raise measure.MeasureError(f"{len(spans)} spans for {len(STATES)} states, or columns of unequal length")
    wrong, delays, before = 0, [], None
    for (name, _, _, lo_expected, hi_expected), (start, stop) in zip(STATES, spans):
        tail = (time >= stop - SETTLED) & (time <= stop)
        if tail.sum() < 3:
            raise measure.MeasureError(f"the state '{name}' has too few samples")
        for k, (wave, expected) in enumerate(((lo, lo_expected), (hi, hi_expected))):
            if abs(float(np.mean(wave[tail])) - expected * vdd) > 0.1 * vdd:
                wrong += 1
            if before is not None and expected != before[k]:
                span = (time >= start) & (time <= stop)
                crossings = measure.edges(time[span], wave[span], vdd / 2, rising=bool(expected))
                if len(crossings):
                    delays.append(float(crossings[0] - start))
        before = (lo_expected, hi_expected)
    if not delays:
        raise measure.MeasureError("no output changed in the states")
    return wrong, max(delays)


def peak_power(time, current, vdd, spans):
    """The largest supply power within the spans, each sample taken as the mean over AVERAGE
    before it."""
    time, current = measure.waveform(time, current)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    peaks = []
    for start, stop in spans:
        inside = (time >= start + AVERAGE) & (time <= stop)
        if not inside.any():
            raise measure.MeasureError("a span is shorter than the averaging time")
        before = np.interp(time[inside] - AVERAGE, time, charge)
        peaks.append(float(np.max((charge[inside] - before) / AVERAGE)))
    if not peaks:
        raise measure.MeasureError("no span to judge the power in")
    return max(peaks) * vdd


def capacitances(log, count):
    """The capacitances printed as cap0 .. cap{count - 1}, in F, each taken positive."""
    found = ngspice.measures(log, [f"cap{k}" for k in range(count)])
    return np.abs(np.array([found[f"cap{k}"] for k in range(count)]))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def netlist(vdd, vctrl, pd, taps=None):
    """The bench's devices. The monitor comes first, so that a mismatch sample draws the same
    values for it in both decks. With taps (V), ideal sources give the monitor the taps that the
    running deck's bias made, and the bias is left out; otherwise the bias's own taps feed it."""
    lines = [
        f"vsup vdd 0 DC {vdd:g}",
        "* the monitor's own supply, measured alone",
        f"vmon vddm 0 DC {vdd:g}",
        f"vlog vddl 0 DC {vdd:g}",
        f"vpd pd 0 DC 0 {pwl(pd)}",
        f"vc vctrl 0 DC {vdd / 2:g} AC 1 {pwl(vctrl)}",
        "xm vddm 0 pd vctrl vlo vhi lo hi illoc_mon",
        "* the logic's inputs",
        LOGIC_INPUT.format(n="lo"),
        LOGIC_INPUT.format(n="hi"),
        "* the wire estimates of spice/illoc_top.sp",
        "cw_vlo vlo 0 10f",
        "cw_vhi vhi 0 10f",
        "cw_lo lo 0 30f",
        "cw_hi hi 0 30f",
    ]
    if taps is not None:
        return "\n".join(lines + [f"vtlo vlo 0 DC {taps['lo']:.9g}", f"vthi vhi 0 DC {taps['hi']:.9g}"])
    return "\n".join(lines + [
        "vcs0 cs0 0 DC 0",
        "vcs1 cs1 0 DC 0",
        f"vcs2 cs2 0 DC {vdd:g}",
        "xb vdd 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
        "* the pump's diodes on the bias's outputs and its buffer's gate on vcal",
        "xlcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u",
        "xlbf ib_buf ib_buf vdd vdd sg13_lv_pmos w=2u l=1u",
        "xlvc 0 vcal 0 0 sg13_lv_nmos w=4u l=1u",
    ])


def running(vdd):
    """The deck with the bias running: its taps, the states, the load on vctrl and pd."""
    vctrl, pd, spans = state_plan(vdd)
    commands = ["op", "print v(vlo) v(vhi) " + " ".join(PROBES),
                f"tran {STATE_STEP / 10:g} {spans[-1][1]:g} 0 {STATE_STEP:g}",
                "wrdata states.txt v(lo) v(hi) i(vmon)"]
    for k, share in enumerate(CAP_SHARES):
        commands += [f"alter vc dc = {share * vdd:.6f}", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
                     f"let cap{k} = imag(i(vc)) / (2 * pi * {CAP_FREQ:g})", f"print cap{k}"]
    return netlist(vdd, vctrl, pd) + "\n" + TOLERANCE + "\n" + ngspice.control(*commands), spans


def ramps(vdd, taps):
    """The deck of the ramps, on the running deck's taps from ideal sources. The monitor's inputs
    are gates, so the taps hold their DC values, and the bias is left out to save time."""
    vctrl, spans = ramp_plan(vdd)
    commands = ["op", "print " + " ".join(PROBES),
                f"tran {RAMP_STEP / 10:g} {spans[-1][1]:g} 0 {RAMP_STEP:g}",
                "wrdata ramps.txt v(vctrl) v(lo) v(hi) i(vmon)"]
    return netlist(vdd, vctrl, [(0.0, 0.0)], taps) + "\n" + TOLERANCE + "\n" + ngspice.control(*commands), spans


def bench():
    vdd = ngspice.vdd()
    here = ngspice.folder()
    body, state_spans = running(vdd)
    log = ngspice.run("monitor", body)
    found = ngspice.measures(log, ["v(vlo)", "v(vhi)"] + PROBES)
    taps = {"lo": found["v(vlo)"], "hi": found["v(vhi)"]}
    ngspice.figure("vlo_tap_mv", taps["lo"] * 1e3)
    ngspice.figure("vhi_tap_mv", taps["hi"] * 1e3)

    body, ramp_spans = ramps(vdd, taps)
    again = ngspice.measures(ngspice.run("monitor_ramps", body), PROBES)
    moved = max(abs(again[name] - found[name]) for name in PROBES)
    if moved > 1e-4:
        raise ngspice.SimulationFailed(f"the ramps' monitor differs from the running deck's by {moved * 1e3:.3f} mV "
                                       "at the window's middle: not the same sample")

    wave = ngspice.wrdata(here / "ramps.txt", rows=100)
    edges = {name: crossing(wave["time"], wave["v(vctrl)"], wave[f"v({output})"], vdd, span, start)
             for (name, output, _, _, _, start), span in zip(RAMPS, ramp_spans)}
    for name, value in window(vdd, edges).items():
        ngspice.figure(name, value)
    power = peak_power(wave["time"], -wave["i(vmon)"], vdd, ramp_spans)

    wave = ngspice.wrdata(here / "states.txt", rows=100)
    wrong, delay = states(wave["time"], wave["v(lo)"], wave["v(hi)"], vdd, state_spans)
    settled = [(stop - SETTLED, stop) for (_, _, down, _, _), (_, stop) in zip(STATES, state_spans) if not down]
    power = max(power, peak_power(wave["time"], -wave["i(vmon)"], vdd, settled))
    pd_stop = next(stop for state, (_, stop) in zip(STATES, state_spans) if state[2])
    tail = (wave["time"] >= pd_stop - SETTLED) & (wave["time"] <= pd_stop)
    pd_current = float(np.mean(-wave["i(vmon)"][tail]))
    ngspice.figure("wrong_levels", wrong)
    ngspice.figure("power_uw", power * 1e6)
    ngspice.figure("pd_off_na", pd_current * 1e9)
    ngspice.figure("delay_us", delay * 1e6)

    caps = capacitances(log, len(CAP_SHARES)) * 1e15
    inside = [k for k, share in enumerate(CAP_SHARES) if LOW <= share <= HIGH]
    ngspice.figure("vctrl_load_ff", float(np.max(caps)))
    ngspice.figure("vctrl_load_window_ff", float(np.max(caps[inside])))


if __name__ == "__main__":
    ngspice.main(bench)
