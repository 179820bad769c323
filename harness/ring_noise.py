"""The free-running ring's phase noise by source, an estimate from its ISF and .noise."""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from harness import measure, ngspice, tune

STAGES = 5
NODES = tuple(f"n{k}" for k in range(1, STAGES + 1))
LINES = {"line_a": ("pA", "nA"), "line_b": ("pB", "nB"), "line_aa": ("pF", "nF")}
LINE_NODES = tuple(node for pair in LINES.values() for node in pair)
# The ring bias's temperature compensation: the rsil halves of the line resistors, the two sinks
# and their gate divider. Their noise is split out of the lines into a source of its own.
TEMPCO_DEVICES = tuple(f"xbias.{name}" for name in (
    "xras", "xrab0s", "xrab1s", "xrns", "xr0s", "xrb0s", "xrb1s", "xka", "xkf", "xsgs", "xsgt", "xsgb"))
WORKERS = 3

# operating point
SETTLE = 12e-9           # the period is steady to 0.01 ps from here (pd falls at 0.5 ns)
CLEAN = 8                # periods of the steady run, and of the kick run before its first kick
STEPS = 240              # time steps a period in the steady and kick runs
RELTOL = 1e-5
TOLERANCE = 1e-3         # f0 against the target
REFINE_RUNS = 4

# kicks
KICKS = 32               # full charge, at phases spread over the period
HALVED = (7, 15, 23, 31) # the full kicks repeated at half charge, for linearity
CHARGE = 0.3e-15         # C, about 1% of a stage node's swing charge
SIGMA = 8e-12            # s, width of a kick's gaussian
SPACING = 2              # periods from kick to kick, the second of them settled
SKIP = 1.0               # periods after a kick before its edges count; 2 moved no shift by 0.01 ps

# held points
POINTS = 24              # held points of the period
R_HOLD = 10.0            # far below a stage's output resistance at any point of the cycle
STAGE_GRID = (3, 1e3, 300e6)   # points a decade, first and last frequency
LINE_GRID = (5, 1e3, 100e6)
LINE_POINTS = 3          # held points at which the lines' .noise runs; it moved 0.2% over the cycle

# line offsets
OFFSET = 5e-3            # V, each sign
OFFSET_SETTLE = 3e-9
OFFSET_WINDOW = 8        # periods

# a steady current into n1, against the ISF's mean
STEADY_CURRENT = 5e-6    # A, each sign

# line check
CHECK_NODE = "pF"
CHECK_CURRENT = 0.5e-6   # A, a few mV on the line
CHECK_FREQUENCY = 5e6
CHECK_PERIODS = 2
CHECK_STEP = 20e-12


@dataclass
class RingNoise:
    f0: float
    vctrl: float
    sources: dict
    figures: dict
    devices: dict = field(default_factory=dict)


# netlist views

def _block(text, name):
    """The lines of subcircuit name in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(start) != 1:
        raise ngspice.SimulationFailed(f"the netlist holds {len(start)} subcircuits {name}, not one")
    for stop in range(start[0], len(lines)):
        if re.match(r"(?i)\.ends\b", lines[stop]):
            return lines[start[0]:stop + 1]
    raise ngspice.SimulationFailed(f"subcircuit {name} has no .ends")


def write_views(here):
    """probe.sp in here: illoc_ring_probe, the ring's own netlist with n1..n5 as ports, and
    illoc_vco_probe, illoc_vco around it with the ring's side of every bias line on a port of its own.

    A line X of the bias reaches the ring as rX, so that a deck can put a source between them.
    Returns the path and the ring's devices as {name: its netlist line}.
    """
    ring = _block(Path(ngspice._need("SIGNOFF_NETLIST")).read_text(), "illoc_ring")
    ports = ring[0].split()[2:]
    body = "\n".join(ring[1:-1])
    for node in NODES:
        if not re.search(rf"(?im)(^|\s){node}(\s|$)", body):
            raise ngspice.SimulationFailed(f"the ring's netlist has no node {node}")
        if node.lower() in (port.lower() for port in ports):
            raise ngspice.SimulationFailed(f"the ring's netlist already has a port {node}")
    probe = [f".subckt illoc_ring_probe {' '.join(ports + list(NODES))}", *ring[1:-1], ".ends illoc_ring_probe"]
    devices = {line.split()[0].lower(): line for line in ring[1:-1] if line[:1].lower() == "x"}

    vco = _block(ngspice.LEVELS[0].read_text(), "illoc_vco")
    outer = vco[0].split()[2:]
    new_ports = list(NODES) + list(LINE_NODES) + ["r" + node for node in LINE_NODES]
    wrapper = [f".subckt illoc_vco_probe {' '.join(outer + new_ports)}"]
    found = 0
    for line in vco[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "illoc_ring":
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise ngspice.SimulationFailed(f"{words[0]} has {len(nodes)} nodes, illoc_ring {len(ports)} ports")
            for i, port in enumerate(ports):
                if port.lower() in (node.lower() for node in LINE_NODES):
                    nodes[i] = "r" + nodes[i]
            line = " ".join([words[0]] + nodes + list(NODES) + ["illoc_ring_probe"])
            found += 1
        wrapper.append(line)
    if found != 1:
        raise ngspice.SimulationFailed(f"illoc_vco holds {found} instances of illoc_ring, not one")
    wrapper.append(".ends illoc_vco_probe")

    path = Path(here) / "probe.sp"
    path.write_text("\n".join(["* views of the ring for its noise decks, made from the run's netlist",
                               *probe, "", *wrapper, ""]))
    return path, devices


# decks

def circuit(supply, vctrl, band, stop, name, lines=None, powered=False):
    """The search's deck of the ring and its loads, up to its control block, with illoc_vco_probe in
    place of illoc_vco and a source from each bias line to the ring's side (text by node, default 0 V).

    With powered, pd is low from the start, as a DC analysis needs.
    """
    lines = lines or {}
    text = tune.deck(supply, vctrl, [(0.0, band)], stop, name).split("\n.control")[0]
    probe = " ".join(list(NODES) + list(LINE_NODES) + ["r" + node for node in LINE_NODES])
    text, count = re.subn(r"(?m)^(xvco\s.*\s)illoc_vco\s*$", rf"\g<1>{probe} illoc_vco_probe", text)
    if count != 1:
        raise ngspice.SimulationFailed("the search's deck has no single illoc_vco instance")
    if powered:
        text, count = re.subn(r"(?m)^(vpd\s+\S+\s+\S+)\s.*$", r"\g<1> 0", text)
        if count != 1:
            raise ngspice.SimulationFailed("the search's deck has no single pd source")
    sources = [f"vl{node} r{node} {node} {lines.get(node, '0')}" for node in LINE_NODES]
    return text + "\n* bias lines to the ring\n" + "\n".join(sources) + "\n"


def _tran(step, stop, vectors, name):
    saved = " ".join(vectors)
    return ngspice.control(f"save {saved}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {name}.txt {saved}")


def _run(here, name, body, views):
    here = Path(here)
    here.mkdir(parents=True, exist_ok=True)
    ngspice.run(name, body, extra_includes=[views], here=here)


def _edges(wave, supply, start=0.0):
    """Rising and falling crossings of every stage node after start: ten series of edge times."""
    series = []
    for node in NODES:
        for rising in (True, False):
            edges = measure.edges(wave["time"], wave[f"v({node})"], supply / 2, rising)
            series.append(edges[edges > start])
    return series


# edge fits

def period_fit(series, start, stop):
    """Common period and each series' first edge, by least squares over edges in [start, stop).

    Every series must hold three edges or more there.
    """
    rows, times = [], []
    count = len(series)
    for index, edges in enumerate(series):
        edges = np.asarray(edges, float)
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 3 or not np.all(np.isfinite(inside)):
            raise measure.MeasureError(f"edge series {index} has {len(inside)} usable edges in the window")
        for k, t in enumerate(inside):
            row = np.zeros(count + 1)
            row[index], row[count] = 1.0, k
            rows.append(row)
            times.append(t)
    rows, times = np.array(rows), np.array(times)
    solution = np.linalg.lstsq(rows, times, rcond=None)[0]
    residual = times - rows @ solution
    return float(solution[count]), float(np.sqrt(np.mean(residual ** 2)))


def kick_shifts(series, kicks, period, skip=SKIP, guard=5 * SIGMA):
    """Time shift of every edge after each kick (s, later positive), with the period held.

    Edges within skip periods after a kick are left out while the amplitude settles, and so are
    edges within guard before one, which its charge already reaches. Each series is laid on its own
    first edge plus whole periods; the shifts of the kicks before an edge add up. Returns the
    shifts and the rms residual.
    """
    kicks = np.asarray(kicks, float)
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0) or not np.all(np.isfinite(kicks)):
        raise measure.MeasureError("kick times must be finite and rising")
    count = len(series)
    rows, values = [], []
    for index, edges in enumerate(series):
        edges = np.asarray(edges, float)
        if len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"edge series {index} is not a rising train of finite times")
        numbers = np.round((edges - edges[0]) / period)
        if np.any(np.diff(numbers) != 1):
            raise measure.MeasureError(f"edge series {index} skips or repeats a period")
        for t, k in zip(edges, numbers):
            if np.any((kicks > t - skip * period) & (kicks < t + guard)):
                continue
            after = t > kicks
            row = np.zeros(count + len(kicks))
            row[index] = 1.0
            row[count:] = after
            rows.append(row)
            values.append(t - k * period)
    rows, values = np.array(rows), np.array(values)
    seen = rows[:, count:] @ np.ones(len(kicks))
    for k in range(len(kicks)):
        if not np.any(seen == k + 1) or not np.any(seen == k):
            raise measure.MeasureError(f"kick {k} has no settled edges on one side of it")
    solution = np.linalg.lstsq(rows, values, rcond=None)[0]
    residual = values - rows @ solution
    return solution[count:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(reference, kicks, period):
    """Phase of each kick (0 to 1), after the last reference edge (n1 rising) before it."""
    reference = np.asarray(reference, float)
    phases = []
    for t in np.asarray(kicks, float):
        before = reference[reference <= t]
        if len(before) == 0:
            raise measure.MeasureError("a kick comes before the first reference edge")
        phase = (t - before[-1]) / period
        if not 0 <= phase < 1.05:
            raise measure.MeasureError(f"a kick lies {phase:.2f} periods after its reference edge")
        phases.append(phase % 1.0)
    return np.array(phases)


# spectra

def read_raw(path):
    """Names and values of an ASCII raw file that ngspice's write made (one real plot).

    Names may hold spaces, so each variable line is split at its tabs. A missing file, a header
    that does not match its values or a value that is not a number raises.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ngspice.SimulationFailed(f"no raw file {path}")
    lines = path.read_text().split("\n")
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:8] if ":" in line}
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split("\t")[2] for k in range(variables)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array(words, float).reshape(points, variables + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise ngspice.SimulationFailed(f"{path} is not a whole ASCII raw file: {error}") from error
    if header.get("Flags") != "real" or not np.all(np.isfinite(values)) or points < 2:
        raise ngspice.SimulationFailed(f"{path} holds no usable real plot")
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise ngspice.SimulationFailed(f"{path}: the points are not numbered in order")
    return names, values[:, 1:]


def device_noise(names, values, output="onoise_spectrum"):
    """Each device's share of a .noise output as a power spectral density: {device: array}.

    A device's total is the vector onoise_DEVICE that its own generators (onoise_DEVICE_...) follow.
    The totals must add up to the output within 1%.
    """
    if "frequency" not in names or output not in names:
        raise ngspice.SimulationFailed(f"the noise table has no frequency or {output}")
    devices = {}
    for i, name in enumerate(names):
        if name.startswith("onoise_") and name != output:
            following = names[i + 1] if i + 1 < len(names) else ""
            if following.startswith(name + "_"):
                devices[name[len("onoise_"):]] = values[:, i] ** 2
    total = values[:, names.index(output)] ** 2
    summed = sum(devices.values()) if devices else np.zeros_like(total)
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise ngspice.SimulationFailed("the devices' noise does not add up to the output's")
    return values[:, names.index("frequency")], devices


def white_and_flicker(f, psd, low=STAGE_GRID[1], high=STAGE_GRID[2]):
    """(W, F) of psd = W + F / f by least squares in relative error between low and high, each >= 0."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if f.shape != psd.shape or keep.sum() < 3:
        raise measure.MeasureError("a white and flicker fit needs three points or more in its band")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise measure.MeasureError("a noise density is negative or not finite")
    f, psd = f[keep], psd[keep]
    if not np.any(psd > 0):
        return 0.0, 0.0
    scale = np.where(psd > 0, psd, psd.max())
    basis = np.column_stack([np.ones_like(f), 1 / f]) / scale[:, None]
    best, error = (0.0, 0.0), np.inf
    for columns in ((0, 1), (0,), (1,)):
        solution = np.zeros(2)
        solution[list(columns)] = np.linalg.lstsq(basis[:, columns], np.ones_like(f), rcond=None)[0]
        if np.all(solution >= 0):
            miss = np.sum((basis @ solution - 1) ** 2)
            if miss < error:
                best, error = tuple(solution), miss
    return float(best[0]), float(best[1])


def periodic(phases, values, grid):
    """values at phases (0 to 1, any order) on grid, linear between points, wrapping at 1."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 4 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a periodic table needs four finite points or more")
    order = np.argsort(phases)
    return np.interp(np.asarray(grid, float) % 1.0, phases[order], values[order], period=1.0)


def white_phase(phases_h, h, phases_s, white, f0, offsets, stages=STAGES):
    """One-sided S_phi (rad^2/Hz) of cyclostationary white current noise through an ISF.

    h is the time shift per charge (s/C) and white the one-sided density (A^2/Hz), each against the
    phase. A cycle adds a timing variance of the integral of h^2 white / 2, so the timing error walks
    with c = that over the period, and S_phi = 2 c f0^2 / f^2 (L = c f0^2 / f^2) for each stage.
    """
    grid = (np.arange(2048) + 0.5) / 2048
    c = np.mean(periodic(phases_h, h, grid) ** 2 * periodic(phases_s, white, grid) / 2)
    return stages * 2 * c * f0 ** 2 / np.asarray(offsets, float) ** 2


def flicker_phase(phases_h, h, phases_s, flicker, f0, offsets, stages=STAGES):
    """One-sided S_phi of flicker currents through an ISF: f0^2 sum_d m_d^2 / f^3 for each stage.

    flicker is {device: F(phase)} with the device's density F / f (A^2/Hz). Its noise is taken as
    one slow source whose amplitude sqrt(F) follows the cycle, pushing always one way into the
    node, so that m_d is the cycle's mean of h sqrt(F_d).
    """
    grid = (np.arange(2048) + 0.5) / 2048
    sensitivity = periodic(phases_h, h, grid)
    total = 0.0
    for values in flicker.values():
        total += np.mean(sensitivity * np.sqrt(periodic(phases_s, values, grid))) ** 2
    return stages * f0 ** 2 * total / np.asarray(offsets, float) ** 3


def line_phase(f, s_f, offsets):
    """S_phi = S_f / f^2 of a frequency noise density s_f (Hz^2/Hz), log-log between its points."""
    f, s_f, offsets = np.asarray(f, float), np.asarray(s_f, float), np.asarray(offsets, float)
    if np.any(offsets < f[0] * (1 - 1e-9)) or np.any(offsets > f[-1] * (1 + 1e-9)):
        raise measure.MeasureError(f"the line's table spans {f[0]:.3g} to {f[-1]:.3g} Hz only")
    if not np.all(np.isfinite(s_f)) or np.any(s_f <= 0):
        raise measure.MeasureError("a line's frequency noise is not positive and finite")
    return np.exp(np.interp(np.log(offsets), np.log(f), np.log(s_f))) / offsets ** 2


def sinusoid(time, values, frequency):
    """Complex amplitude A of values = Re(A exp(j 2 pi f t)) + offset + drift, by least squares."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or len(time) < 8 or (time[-1] - time[0]) * frequency < 1:
        raise measure.MeasureError("a sinusoid needs one whole period of samples or more")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise measure.MeasureError("the samples are not finite or not in time order")

    # even samples, so that the simulator's short steps at the ring's edges weigh no more than the rest
    even = np.linspace(time[0], time[-1], len(time))
    values, time = np.interp(even, time, values), even
    w = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w), time - time.mean()])
    (a, b, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, -b)


# runs

class _Search(tune.Search):
    """The duty bench's search, keeping every short run's (vctrl, frequency)."""

    def __init__(self, supply, prefix):
        super().__init__(supply, prefix)
        self.middle = [None] * 4
        self.points = []

    def short(self, band, vctrl):
        f = super().short(band, vctrl)
        self.points.append((vctrl, f))
        return f


def steady(here, views, supply, vctrl, band, f_target, name):
    """CLEAN periods after SETTLE at STEPS a period: the wave, its period and the fit's residual."""
    stop = SETTLE + (CLEAN + 1.5) / f_target
    vectors = ["v(out)"] + [f"v({node})" for node in NODES + LINE_NODES]
    body = circuit(supply, vctrl, band, stop, name) + f".options method=trap reltol={RELTOL}\n"
    _run(here, name, body + _tran(1 / (f_target * STEPS), stop, vectors, name), views)
    wave = ngspice.wrdata(Path(here) / f"{name}.txt")
    period, residual = period_fit(_edges(wave, supply, SETTLE), SETTLE, stop)
    return wave, period, residual


def operating_point(here, views, supply, band, f_target, start=None):
    """vctrl for f_target within TOLERANCE in the band: a steady run at start, else tune's search,
    then secant steps on the steady run.

    start is a guess such as the model's lock level. If its steady run misses the target, the
    search runs as it would without it.
    """
    low, high = (limit * supply for limit in tune.WINDOW)
    if start is not None and low <= start <= high:
        wave, period, residual = steady(here, views, supply, start, band, f_target, "steady_start")
        if abs(1 / (period * f_target) - 1) <= TOLERANCE:
            return start, period, residual, wave
    search = _Search(supply, "ring_search")
    found, vctrl, _ = search.vctrl(band)
    if found != band:
        raise ngspice.SimulationFailed(f"band {band} does not reach {f_target / 1e6:.1f} MHz over the "
                                       f"control window (the search moved to band {found})")
    tried = list(search.points)
    for run in range(REFINE_RUNS):
        wave, period, residual = steady(here, views, supply, vctrl, band, f_target, f"steady_{run}")
        f = 1 / period
        if abs(f / f_target - 1) <= TOLERANCE:
            return vctrl, period, residual, wave
        tried = [point for point in tried if point[0] != vctrl] + [(vctrl, f)]
        if len(tried) > 1 and tried[-2][1] != f:
            slope = (f - tried[-2][1]) / (vctrl - tried[-2][0])
        else:
            slope = tune.KVCO_GUESS
        vctrl = float(np.clip(vctrl + (f_target - f) / slope, low, high))
    raise ngspice.SimulationFailed(f"no vctrl within {TOLERANCE:.1%} of {f_target / 1e6:.1f} MHz in "
                                   f"{REFINE_RUNS} steady runs (last {f / 1e6:.3f} MHz)")


def kick_run(here, views, supply, vctrl, band, period, reference):
    """The ISF from one transient of charge kicks into n1: phases, h (s/C) and the fit's figures."""
    phases = [(k + 0.5) / KICKS for k in range(KICKS)] + [(k + 0.5) / KICKS for k in HALVED]
    charges = [CHARGE] * KICKS + [CHARGE / 2] * len(HALVED)
    first = reference + np.ceil((SETTLE + CLEAN * period - reference) / period) * period
    times = [first + (k * SPACING + phase) * period for k, phase in enumerate(phases)]
    stop = times[-1] + SPACING * period

    # A B source sets no breakpoint; a PWL kick's breakpoints restarted the integration at first
    # order and shifted the edges by 0.1 ps with no charge at all.
    terms = [f"{q / (np.sqrt(2 * np.pi) * SIGMA):.6g}*exp(-0.5*((time-{t:.9g})/{SIGMA:.3g})^2)"
             for q, t in zip(charges, times)]
    source = "bkick 0 n1 i=" + "\n+ + ".join(terms)
    name = "kick"
    body = circuit(supply, vctrl, band, stop, name) + source + f"\n.options method=trap reltol={RELTOL}\n"
    vectors = [f"v({node})" for node in NODES] + ["@bkick[i]"]
    _run(here, name, body + _tran(period / STEPS, stop, vectors, name), views)
    wave = ngspice.wrdata(Path(here) / f"{name}.txt")

    series = _edges(wave, supply, SETTLE)
    clean, _ = period_fit(series, SETTLE, times[0])
    if abs(clean / period - 1) > 1e-4:
        raise ngspice.SimulationFailed(f"the kick run's clean period {clean * 1e12:.3f} ps is not the steady "
                                       f"run's {period * 1e12:.3f} ps")
    shifts, residual = kick_shifts(series, times, clean)
    current = wave["@bkick[i]"]
    delivered = []
    for t in times:
        near = (wave["time"] > t - 6 * SIGMA) & (wave["time"] < t + 6 * SIGMA)
        delivered.append(np.trapezoid(current[near], wave["time"][near]))
    delivered = np.array(delivered)
    if np.any(np.abs(delivered / np.array(charges) - 1) > 0.02):
        raise ngspice.SimulationFailed("a kick's charge is more than 2% off: the time steps did not resolve it")
    h = shifts / delivered
    measured = kick_phases(series[0], times, clean)

    full, half = h[:KICKS], h[KICKS:]
    paired = full[list(HALVED)]
    linearity = float(np.dot(half, paired) / np.dot(paired, paired))
    return {"phases": measured[:KICKS], "h": full, "linearity": linearity, "residual": residual,
            "period": clean, "charge": CHARGE}


def _held(supply, vctrl, band, holds, name):
    """The ring with every stage node held at holds[node] through R_HOLD, and a dummy noise input."""
    lines = [circuit(supply, vctrl, band, 1e-9, name, powered=True), "* held nodes"]
    for node in NODES:
        lines += [f"vh{node} h{node} 0 {holds[node]:.6f}", f"rh{node} h{node} {node} {R_HOLD} noisy=0"]
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0", ".options method=trap"]
    return "\n".join(lines) + "\n"


def _noise(here, views, body, output, grid, name):
    per_decade, low, high = grid
    control = ngspice.control(f"noise {output} vnin dec {per_decade} {low:.6g} {high:.6g} 1",
                              "setplot noise1", "set filetype=ascii", f"write {name}.raw")
    _run(here, name, body + control, views)
    return device_noise(*read_raw(Path(here) / f"{name}.raw"))


def _label(device):
    """A noise generator's device, as the path below the ring or its bias, or as the bench's element."""
    parts = device.split(".")
    for block in ("xring", "xbias"):
        if block in parts:
            return f"{block}.{parts[parts.index(block) + 1]}"
    return ".".join(part for part in parts if part not in ("n", "r") and not part.startswith("nsg13"))


def stage_noise(here, views, supply, vctrl, band, holds, index):
    """White and flicker (W, F) of each ring device's current into the held n1: {label: (W, F)}."""
    body = _held(supply, vctrl, band, holds, f"stage_{index:02d}")
    f, devices = _noise(here, views, body, "v(n1,hn1)", STAGE_GRID, f"stage_{index:02d}")
    fits = {}
    for device, psd in devices.items():
        label = _label(device)
        if label.startswith("xring."):
            white, flicker = white_and_flicker(f, psd / R_HOLD ** 2)
            previous = fits.get(label, (0.0, 0.0))
            fits[label] = (previous[0] + white, previous[1] + flicker)
    if not fits:
        raise ngspice.SimulationFailed("no ring device shows in the held node's noise")
    return fits


def line_noise(here, views, supply, vctrl, band, holds, weights, line, index):
    """Frequency noise density (Hz^2/Hz) of one line's weighted nodes: (f, {label: density}).

    weights is {node: df/dV} of the line's nodes. A noiseless B source sums them, scaled to about a
    volt so that its DC level stays ordinary.
    """
    scale = max(abs(w) for w in weights.values())
    terms = "+".join(f"({w / scale:.9g})*v({node})" for node, w in weights.items())
    name = f"{line}_{index:02d}"
    body = _held(supply, vctrl, band, holds, name) + f"bsum lsum 0 v={terms}\n"
    f, devices = _noise(here, views, body, "v(lsum)", LINE_GRID, name)
    summed = {}
    for device, psd in devices.items():
        label = _label(device)
        summed[label] = summed.get(label, 0.0) + psd * scale ** 2
    return f, summed


def line_sensitivity(here, views, supply, vctrl, band, line, period):
    """df/dV (Hz/V) of each node of a line, from +-OFFSET in series with it on the ring's side."""
    window = OFFSET_SETTLE + OFFSET_WINDOW * period
    steps = [(node, sign) for node in LINES[line] for sign in (1, -1)]
    levels = {node: [(0.0, 0.0)] for node in LINES[line]}
    for k, (node, sign) in enumerate(steps):
        t = SETTLE + k * window
        for other, points in levels.items():
            level = sign * OFFSET if other == node else 0.0
            points += [(t, points[-1][1]), (t + tune.T_EDGE, level)]
    stop = SETTLE + len(steps) * window
    sources = {node: "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"
               for node, points in levels.items()}
    body = circuit(supply, vctrl, band, stop, line, lines=sources) + ".options method=trap\n"
    _run(here, line, body + _tran(tune.MAX_STEP, stop, [f"v({node})" for node in NODES], line), views)
    series = _edges(ngspice.wrdata(Path(here) / f"{line}.txt"), supply)
    frequencies = {}
    for k, step in enumerate(steps):
        start = SETTLE + k * window + OFFSET_SETTLE
        frequencies[step] = 1 / period_fit(series, start, start + OFFSET_WINDOW * period)[0]
    return {node: (frequencies[(node, 1)] - frequencies[(node, -1)]) / (2 * OFFSET) for node in LINES[line]}


def current_sensitivity(here, views, supply, vctrl, band, period):
    """df/dI (Hz/A) of a steady current into n1, from +-STEADY_CURRENT in turn.

    To first order a current I shifts every period by I T mean(h), so df/dI = -f0 mean(h).
    """
    window = OFFSET_SETTLE + OFFSET_WINDOW * period
    stop = SETTLE + 2 * window
    turn = SETTLE + window
    levels = [(0.0, STEADY_CURRENT), (turn, STEADY_CURRENT), (turn + tune.T_EDGE, -STEADY_CURRENT)]
    source = "isteady 0 n1 pwl(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in levels) + ")\n"
    name = "steady_current"
    body = circuit(supply, vctrl, band, stop, name) + source + f".options method=trap reltol={RELTOL}\n"
    _run(here, name, body + _tran(period / STEPS, stop, [f"v({node})" for node in NODES], name), views)
    series = _edges(ngspice.wrdata(Path(here) / f"{name}.txt"), supply)
    f = []
    for k in range(2):
        start = SETTLE + k * window + OFFSET_SETTLE
        f.append(1 / period_fit(series, start, start + OFFSET_WINDOW * period)[0])
    return (f[0] - f[1]) / (2 * STEADY_CURRENT)


def line_check(here, views, supply, vctrl, band, period):
    """Phase modulation of out (rad) from a sinusoidal current into CHECK_NODE, and the complex
    amplitude of every line node at that frequency."""
    start = SETTLE
    stop = start + CHECK_PERIODS / CHECK_FREQUENCY + 2 * period
    name = "check"
    body = circuit(supply, vctrl, band, stop, name)
    body += f"icheck 0 {CHECK_NODE} sin(0 {CHECK_CURRENT:.6g} {CHECK_FREQUENCY:.6g} {start:.6g})\n"
    body += ".options method=trap\n"
    vectors = ["v(out)"] + [f"v({node})" for node in LINE_NODES]
    _run(here, name, body + _tran(CHECK_STEP, stop, vectors, name), views)
    wave = ngspice.wrdata(Path(here) / f"{name}.txt")
    rising = measure.edges(wave["time"], wave["v(out)"], supply / 2)
    beta = measure.phase_modulation(rising[rising >= start], CHECK_FREQUENCY)
    keep = wave["time"] >= start
    amplitudes = {node: sinusoid(wave["time"][keep], wave[f"v({node.lower()})"][keep], CHECK_FREQUENCY)
                  for node in LINE_NODES}
    return beta, amplitudes


# sources

def _describe(label, devices):
    """A ring device's netlist line in short, so that an extracted name says what the device is."""
    line = devices.get(label.split(".", 1)[1], "")
    words = line.split()
    if len(words) < 6:
        return label
    sizes = " ".join(word for word in words[6:] if word.lower().startswith(("w=", "l=", "ng=")))
    return f"{label} ({words[5]} d={words[1]} g={words[2]} s={words[3]} {sizes})"


def _shares(contributions, count=3):
    total = sum(contributions.values())
    if total <= 0:
        return []
    ranked = sorted(contributions.items(), key=lambda item: -item[1])[:count]
    return [(label, round(float(100 * value / total), 1)) for label, value in ranked]


def _simulate(here, views, vdd, band, f_target, start=None):
    """Every run: the operating point, then the kicks, the lines and the held points on WORKERS."""
    vctrl, period, residual, wave = operating_point(here / "ring_op", views, vdd, band, f_target, start)
    rising = measure.edges(wave["time"], wave["v(n1)"], vdd / 2)
    reference = rising[rising > SETTLE][0]
    holds = [{node: float(np.interp(reference + j / POINTS * period, wave["time"], wave[f"v({node})"]))
              for node in NODES} for j in range(POINTS)]
    line_points = range(0, POINTS, POINTS // LINE_POINTS)
    common = (views, vdd, vctrl, band)

    pool = ThreadPoolExecutor(WORKERS)
    try:
        kick = pool.submit(kick_run, here / "ring_kick", *common, period, reference)
        sensitivity = {line: pool.submit(line_sensitivity, here / f"ring_{line}", *common, line, period)
                       for line in LINES}
        check = pool.submit(line_check, here / "ring_check", *common, period)
        current = pool.submit(current_sensitivity, here / "ring_current", *common, period)
        stages = [pool.submit(stage_noise, here / f"ring_stage_{j:02d}", *common, holds[j], j) for j in range(POINTS)]
        weights = {line: future.result() for line, future in sensitivity.items()}
        lines = {line: [pool.submit(line_noise, here / f"ring_{line}_{j:02d}", *common, holds[j],
                                    weights[line], line, j) for j in line_points] for line in LINES}
        return {"vctrl": vctrl, "period": period, "steady_residual": residual, "holds": holds,
                "isf": kick.result(), "weights": weights, "check": check.result(), "current": current.result(),
                "stages": [future.result() for future in stages],
                "lines": {line: [future.result() for future in futures] for line, futures in lines.items()}}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def ring_sources(here, vdd, band, f_target, offsets, start=None):
    """Free-running ring's phase noise by source at f_target, in the band given: an estimate from
    its ISF and .noise, since ngspice has no periodic noise analysis. start is a first vctrl to try.

    Returns a RingNoise: f0 and vctrl as simulated, sources {name: one-sided S_phi (rad^2/Hz) at
    offsets} for ring_thermal, ring_flicker, line_a, line_b, line_aa and line_tempco, figures {name: value} and
    devices {source: [(device, percent), ...]}, the largest three of each. Any failed run or
    unusable measurement raises ngspice.SimulationFailed.
    """
    here = Path(here)
    here.mkdir(parents=True, exist_ok=True)
    offsets = np.asarray(offsets, float)
    try:
        views, ring_devices = write_views(here)
        runs = _simulate(here, views, vdd, band, f_target, start)
        return _estimate(here, runs, ring_devices, band, offsets)
    except measure.MeasureError as error:
        raise ngspice.SimulationFailed(f"the ring's noise: {error}") from error


def _estimate(here, runs, ring_devices, band, offsets):
    f0 = 1 / runs["period"]
    point_phases = np.arange(POINTS) / POINTS
    isf = runs["isf"]
    phases, h = isf["phases"], isf["h"]

    def at(f, s, offset=1e6):
        return float(np.exp(np.interp(np.log(offset), np.log(f), np.log(np.maximum(s, 1e-300)))))

    # stages through the ISF
    stages = runs["stages"]
    labels = sorted({label for fits in stages for label in fits})
    white = {label: np.array([fits.get(label, (0.0, 0.0))[0] for fits in stages]) for label in labels}
    flicker = {label: np.array([fits.get(label, (0.0, 0.0))[1] for fits in stages]) for label in labels}
    sources = {"ring_thermal": white_phase(phases, h, point_phases, sum(white.values()), f0, offsets),
               "ring_flicker": flicker_phase(phases, h, point_phases, flicker, f0, offsets)}
    at_1mhz = {"ring_thermal": white_phase(phases, h, point_phases, sum(white.values()), f0, [1e6])[0],
               "ring_flicker": flicker_phase(phases, h, point_phases, flicker, f0, [1e6])[0]}
    thermal_parts = {label: white_phase(phases, h, point_phases, values, f0, [1e6])[0]
                     for label, values in white.items()}
    flicker_parts = {label: flicker_phase(phases, h, point_phases, {label: values}, f0, [1e6])[0]
                     for label, values in flicker.items()}
    devices = {"ring_thermal": [(_describe(label, ring_devices), share) for label, share in _shares(thermal_parts)],
               "ring_flicker": [(_describe(label, ring_devices), share) for label, share in _shares(flicker_parts)]}

    # lines, each one source common to every stage; the temperature compensation's devices in
    # every line make one more source of their own
    tables = {}
    tempco, tempco_1mhz, seen = 0.0, 0.0, set()
    for line, points in runs["lines"].items():
        f = points[0][0]
        s_f = np.mean([sum(v for label, v in summed.items() if label.startswith("xbias."))
                       for _, summed in points], axis=0)
        s_tempco = np.mean([sum(v for label, v in summed.items() if label in TEMPCO_DEVICES)
                            for _, summed in points], axis=0)
        seen |= {label for _, summed in points for label in summed if label in TEMPCO_DEVICES}
        tables[line] = (f, s_f)
        sources[line] = line_phase(f, s_f - s_tempco, offsets)
        at_1mhz[line] = line_phase(f, s_f - s_tempco, [1e6])[0]
        tempco = tempco + line_phase(f, s_tempco, offsets)
        tempco_1mhz += line_phase(f, s_tempco, [1e6])[0]
        parts = {}
        for _, summed in points:
            for label, v in summed.items():
                parts[label] = parts.get(label, 0.0) + at(f, v)
        everything = sum(parts.values())
        ring_part = sum(v for label, v in parts.items() if label.startswith("xring."))
        bench_part = sum(v for label, v in parts.items() if not label.startswith(("xring.", "xbias.")))
        devices[line] = _shares({label: v for label, v in parts.items() if label.startswith("xbias.")})
        devices[line] += [("left out: the ring's own devices", round(100 * ring_part / everything, 2)),
                          ("left out: the bench's sources", round(100 * bench_part / everything, 2))]
    if not seen:
        raise ngspice.SimulationFailed("none of the ring bias's temperature devices shows in the lines' noise")
    sources["line_tempco"] = tempco
    at_1mhz["line_tempco"] = tempco_1mhz

    # line check: measured phase modulation over the one the line weights predict
    beta, amplitudes = runs["check"]
    slopes = {node: w for line in runs["weights"].values() for node, w in line.items()}
    predicted = abs(sum(slopes[node] * amplitudes[node] for node in LINE_NODES)) / CHECK_FREQUENCY
    if not predicted > 0:
        raise ngspice.SimulationFailed("the line check predicts no phase modulation")

    shape = periodic(phases, h, (np.arange(2048) + 0.5) / 2048)
    total = sum(at_1mhz.values())
    figures = {
        "isf_rms_ps_per_fc": float(np.sqrt(np.mean(shape ** 2))) * 1e-3,
        "isf_dc_ps_per_fc": float(np.mean(shape)) * 1e-3,
        "isf_linearity": isf["linearity"],
        "kick_residual_ps": isf["residual"] * 1e12,
        "isf_dc_check_ratio": runs["current"] / (-f0 * float(np.mean(shape))),
        "steady_residual_ps": runs["steady_residual"] * 1e12,
        "line_check_ratio": beta / predicted,
        "line_check_beta_mrad": beta * 1e3,
    }
    for node in LINE_NODES:
        figures[f"dfdv_{node.lower()}_mhz_per_v"] = slopes[node] / 1e6
    for name, value in at_1mhz.items():
        figures[f"l_{name}_1mhz_dbc"] = float(10 * np.log10(value / 2))
        figures[f"share_{name}_1mhz_pct"] = 100 * value / total

    (here / "ring_noise.json").write_text(json.dumps({
        "f0": f0, "vctrl": runs["vctrl"], "band": band, "figures": figures, "devices": devices,
        "isf": {"phases": list(phases), "h_s_per_c": list(h)}, "holds": runs["holds"], "weights": runs["weights"],
        "line_check": {"node": CHECK_NODE, "beta": beta, "predicted": predicted,
                       "amplitudes": {node: [a.real, a.imag] for node, a in amplitudes.items()}},
        "lines": {line: {"f": list(f), "s_f": list(s)} for line, (f, s) in tables.items()},
        "stage_white": {label: list(v) for label, v in white.items()},
        "stage_flicker": {label: list(v) for label, v in flicker.items()},
    }, indent=1))
    return RingNoise(f0, runs["vctrl"], sources, figures, devices)
