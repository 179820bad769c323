"""Measurements on simulated waveforms: edges, periods, the PFD's input skew and the loop figures."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def edges(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, linearly interpolated between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and volts must be one-dimensional and of one length")
    above = volts >= level
    cross = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = volts[cross], volts[cross + 1]
    t0, t1 = time[cross], time[cross + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def waveform(time, volts):
    """time and volts as arrays, checked to be one finite waveform in time order."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and volts must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not increase")
    return time, volts


def period(times):
    """Mean period of a train of edge times, by a least-squares line through them."""
    times = np.asarray(times, float)
    if len(times) < 3:
        raise MeasureError(f"a period needs three edges or more, not {len(times)}")
    slope, _ = np.polyfit(np.arange(len(times)), times, 1)
    return float(slope)


def frequency(times):
    return 1.0 / period(times)


def skews(ref_edges, fb_edges, strict=True):
    """For each ref edge, the skew of the fb edge nearest to it: t_fb - t_ref.

    Returns (ref times, skews). With strict, a ref edge with no fb edge within half a reference
    period on either side is an error (the loop is then not near lock); without, the skew is
    returned as found, so that an unlocked loop reads as a large spread.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError("skews need two ref edges and one fb edge or more")
    half = 0.5 * period(ref_edges) if len(ref_edges) >= 3 else 0.5 * (ref_edges[1] - ref_edges[0])
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1) if len(fb_edges) > 1 else np.zeros(len(ref_edges), int)
    before, after = fb_edges[np.maximum(index - 1, 0)], fb_edges[index]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    skew = nearest - ref_edges
    if strict and np.any(np.abs(skew) > half):
        raise MeasureError("an fb edge lies more than half a reference period from its ref edge")
    return ref_edges, skew


def last_cycles(ref_edges, count, end=None):
    """The last `count` ref edges before end (default: all), as the window of the loop figures."""
    ref_edges = np.asarray(ref_edges, float)
    if end is not None:
        ref_edges = ref_edges[ref_edges <= end]
    if len(ref_edges) < count:
        raise MeasureError(f"the window needs {count} reference cycles, the run has {len(ref_edges)}")
    return ref_edges[-count:]


def hold(skew):
    """Spread (largest minus least) of the phase error over the window."""
    skew = np.asarray(skew, float)
    if len(skew) < 2:
        raise MeasureError("hold needs two skews or more")
    return float(skew.max() - skew.min())


def static_phase_error(skew):
    """Magnitude of the mean phase error over the window."""
    skew = np.asarray(skew, float)
    if len(skew) < 1:
        raise MeasureError("no skew to average")
    return float(abs(skew.mean()))


def ratio(out_edges, ref_edges):
    """Output frequency over reference frequency, each from the edges inside the ref window."""
    ref_edges, out_edges = np.asarray(ref_edges, float), np.asarray(out_edges, float)
    inside = out_edges[(out_edges >= ref_edges[0]) & (out_edges <= ref_edges[-1])]
    return period(ref_edges) / period(inside)


def phase_modulation(out_edges, fref):
    """Peak phase deviation (radians) of the output at fref, from its edge times.

    The edges' deviation from a straight line (their own mean period) is the time error; as a
    phase of the output it is 2 pi e / T. A least-squares fit of a cosine and a sine at fref gives
    the amplitude beta.
    """
    out_edges = np.asarray(out_edges, float)
    if len(out_edges) < 8:
        raise MeasureError("the spur needs eight output edges or more")
    n = np.arange(len(out_edges))
    slope, offset = np.polyfit(n, out_edges, 1)
    error = out_edges - (offset + slope * n)
    phase = 2 * np.pi * error / slope
    span = out_edges[-1] - out_edges[0]
    if span * fref < 2:
        raise MeasureError("the spur needs two reference cycles of output edges or more")
    w = 2 * np.pi * fref * out_edges
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (a, b, _), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    return float(np.hypot(a, b))


def spur_dbc(out_edges, fref):
    """Reference spur, from the phase modulation at fref: 20 log10(beta / 2)."""
    beta = phase_modulation(out_edges, fref)
    return float(20 * np.log10(max(beta, 1e-15) / 2))


def average(time, values, start, stop):
    """Time average of values between start and stop, by the trapezoid rule on the given samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2 or stop <= start:
        raise MeasureError("the averaging window holds fewer than two samples")
    t, v = time[keep], values[keep]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def agreement(model_dev, loop_dev):
    """RMS difference of two deviation records over the RMS of the model's, in percent."""
    model_dev, loop_dev = np.asarray(model_dev, float), np.asarray(loop_dev, float)
    if model_dev.shape != loop_dev.shape or model_dev.ndim != 1 or len(model_dev) < 2:
        raise MeasureError("the two responses need the same cycles, two or more")
    if not (np.all(np.isfinite(model_dev)) and np.all(np.isfinite(loop_dev))):
        raise MeasureError("a response holds a value that is not a number")
    scale = np.sqrt(np.mean(model_dev ** 2))
    if scale == 0:
        raise MeasureError("the model's response is zero")
    return float(100 * np.sqrt(np.mean((loop_dev - model_dev) ** 2)) / scale)


def deviations(skew, before):
    """A step response as deviations from the run's own skew over the `before` cycles ahead of the step."""
    skew = np.asarray(skew, float)
    if skew.ndim != 1 or before < 1 or len(skew) <= before:
        raise MeasureError("deviations need cycles before and after the step")
    if not np.all(np.isfinite(skew)):
        raise MeasureError("the skew record holds a value that is not a number")
    return skew[before:] - skew[:before].mean()


def duty(time, volts, level, cycles=1, spread=0.25):
    """Percent of the period spent above level, over the whole periods between the first and last
    rising crossing.

    The waveform may start high or low. Fewer than `cycles` periods, samples that are not finite or
    not in time order, or periods further than `spread` from their median (a glitch, a stopped or
    garbled clock) raise MeasureError.
    """
    time, volts = waveform(time, volts)
    rising = edges(time, volts, level)
    falling = edges(time, volts, level, rising=False)
    if len(rising) < cycles + 1:
        raise MeasureError(f"duty needs {cycles} whole periods, the waveform has {max(len(rising) - 1, 0)}")
    inside = falling[(falling > rising[0]) & (falling < rising[-1])]
    if len(inside) != len(rising) - 1 or np.any(inside >= rising[1:]):
        raise MeasureError("the rising and falling crossings do not alternate")
    periods = np.diff(rising)
    middle = np.median(periods)
    if np.any(np.abs(periods - middle) > spread * middle):
        raise MeasureError(f"periods from {periods.min():.4g} to {periods.max():.4g} s: not one clock")
    return float(100 * np.sum(inside - rising[:-1]) / np.sum(periods))


def first_periods(time, volts, level, count, start=-np.inf):
    """The samples from start through the rising crossing that ends the count-th whole period after
    the first rising crossing at or after start.

    Fewer than count periods, or samples that are not finite or not in time order, raise MeasureError.
    """
    time, volts = waveform(time, volts)
    keep = time >= start
    time, volts = time[keep], volts[keep]
    rising = edges(time, volts, level) if len(time) >= 2 else np.array([])
    if len(rising) < count + 1:
        raise MeasureError(f"{count} whole periods wanted after {start:.4g} s, the waveform has {max(len(rising) - 1, 0)}")
    last = int(np.searchsorted(time, rising[count]))
    return time[:last + 1], volts[:last + 1]


def pushing(f_nominal, f_stepped, v_nominal, v_stepped):
    """Magnitude of the percent change of frequency per percent change of supply."""
    values = np.array([f_nominal, f_stepped, v_nominal, v_stepped], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("pushing needs positive, finite frequencies and supplies")
    step = v_stepped / v_nominal - 1
    if abs(step) < 1e-6:
        raise MeasureError("the two supplies are equal")
    return float(abs((f_stepped / f_nominal - 1) / step))


def pulses(time, volts, level):
    """The whole pulses of a waveform at level: (start times, widths, high flags).

    A pulse runs from one crossing to the next. The stretch before the first crossing and after
    the last one is cut off by the run and is not a pulse. Samples that are not finite or not in
    time order raise MeasureError.
    """
    time, volts = waveform(time, volts)
    rising, falling = edges(time, volts, level), edges(time, volts, level, rising=False)
    times = np.concatenate([rising, falling])
    up = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(times, kind="stable")
    times, up = times[order], up[order]
    return times[:-1], np.diff(times), up[:-1]


def gate(time, volts, level, period, closed, start=-np.inf):
    """The output gate's figures on one waveform.

    Returns the shortest whole pulse that starts at or after start, in percent of period; the
    crossings of level inside the closed windows [(from, to), ...]; and the number of those
    windows at whose end the waveform is above level. No whole pulse after start, a window
    outside the run, or a garbled waveform raises MeasureError.
    """
    starts, widths, _ = pulses(time, volts, level)
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if not period > 0:
        raise MeasureError("the period must be positive")
    keep = starts >= start
    if not np.any(keep):
        raise MeasureError("no whole pulse after the start")
    crossings = np.concatenate([starts, [starts[-1] + widths[-1]]])
    count, high = 0, 0
    for begin, end in closed:
        if not time[0] <= begin < end <= time[-1]:
            raise MeasureError(f"the closed window {begin:.4g} to {end:.4g} s lies outside the run")
        count += int(np.count_nonzero((crossings >= begin) & (crossings <= end)))
        high += int(np.interp(end, time, volts) > level)
    return float(100 * widths[keep].min() / period), count, high
