"""Phase noise through the sampled loop, and its integral to rms jitter."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (10e3, 25e6)         # integration band (Hz)
PER_DECADE = 100            # points a decade of the offset grid


class NoiseTableError(ValueError):
    """A noise table is missing, empty, garbled or does not cover the frequencies asked for."""


# offset grid and integral

def grid(low=BAND[0], high=BAND[1], per_decade=PER_DECADE):
    """Offsets from low to high, both included, evenly spaced in log f."""
    if not 0 < low < high:
        raise ValueError(f"a grid needs 0 < low < high, not {low} and {high}")
    points = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.geomspace(low, high, points)


def integrate(f, s):
    """The integral of s over f, by the trapezoid rule in ln f (s f against ln f)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ValueError("f and s must be one-dimensional, of one length, two points or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("the offsets must be positive and increasing")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("a spectrum must be finite and never negative")
    return float(np.trapezoid(s * f, np.log(f)))


def jitter(f, s_phi, f0):
    """rms time jitter (s) of a one-sided phase spectrum s_phi (rad^2/Hz) at carrier f0."""
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f0)


def dbc(s_phi):
    """L(f) in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


# transfer functions of the sampled loop, |H|^2 to output phase at N fref

def _open(loop, f):
    return loop.open_loop_response(np.asarray(f, float))


def vco_gain(loop, f):
    """VCO phase to output phase: |1 / (1 + L)|^2."""
    return np.abs(1 / (1 + _open(loop, f))) ** 2


def reference_gain(loop, f):
    """Reference phase to output phase: |N T|^2, T = L / (1 + L)."""
    open_loop = _open(loop, f)
    return np.abs(loop.n * open_loop / (1 + open_loop)) ** 2


def timing_gain(loop, f):
    """Edge time of ref or fb (s) to output phase: (2 pi N fref)^2 |T|^2."""
    open_loop = _open(loop, f)
    return (2 * math.pi * loop.n * loop.fref) ** 2 * np.abs(open_loop / (1 + open_loop)) ** 2


def pump_gain(loop, f):
    """Mean current into vctrl (A) to output phase: (2 pi N / (g Icp))^2 |T|^2.

    A mean current i over a reference cycle is the charge that a skew of i / (g Icp fref) gives.
    """
    open_loop = _open(loop, f)
    scale = 2 * math.pi * loop.n / (loop.gain * loop.icp)
    return scale ** 2 * np.abs(open_loop / (1 + open_loop)) ** 2


def control_gain(loop, f):
    """vctrl (V) to output phase: (Kvco / f)^2 |1 / (1 + L)|^2."""
    f = np.asarray(f, float)
    return (loop.kvco / f) ** 2 * vco_gain(loop, f)


# sources

def resistor_at_vctrl(r, c1, c2, temp_c, f):
    """4kTR of the filter resistor seen at vctrl (V^2/Hz): R in series with C1, both across C2."""
    f = np.asarray(f, float)
    ct = c1 + c2
    tp = r * c1 * c2 / ct
    return 4 * BOLTZMANN * (temp_c + KELVIN) * r * (c1 / ct) ** 2 / (1 + (2 * math.pi * f * tp) ** 2)


def window_weights(width, fref, count):
    """|W_k|^2 for k = 0 .. count of a window width s long, once a period 1 / fref."""
    duty = width * fref
    if not 0 < duty <= 1:
        raise ValueError(f"a window of {width} s does not fit a period of {1 / fref} s")
    k = np.arange(count + 1)
    return (duty * np.sinc(k * duty)) ** 2


def gated(f, table_f, table_s, width, fref):
    """Spectrum of a noise current that reaches its node only in a window width long each period.

    With w(t) the window, the product w n has the spectrum sum_k |W_k|^2 S(|f - k fref|), W_k the
    Fourier coefficients of w. Noise far below fref keeps (width fref)^2 of its power, white noise
    (width fref). Past the table's top the spectrum is taken as its last value.
    """
    f = np.asarray(f, float)
    table_f, table_s = np.asarray(table_f, float), np.asarray(table_s, float)
    top = int(table_f[-1] // fref)
    weights = window_weights(width, fref, top + 1)
    total = weights[0] * interpolate(table_f, table_s, f)
    for k in range(1, top + 1):
        for image in (k * fref - f, k * fref + f):
            inside = image <= table_f[-1]
            total += weights[k] * np.where(inside, interpolate(table_f, table_s, np.minimum(image, table_f[-1])),
                                           table_s[-1])
    # Parseval: every |W_k|^2 adds up to the window's duty.
    rest = width * fref - weights[0] - 2 * np.sum(weights[1:top + 1])
    return total + max(rest, 0.0) * table_s[-1]


def reference_phase(f, points):
    """A reference's phase spectrum (rad^2/Hz) from (offset Hz, L dBc/Hz) points, linear in dB
    against log f between them and held flat past the last."""
    offsets = np.array([p[0] for p in points], float)
    levels = np.array([p[1] for p in points], float)
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("the reference needs two points or more at increasing offsets")
    f = np.asarray(f, float)
    if np.any(f < offsets[0]):
        raise ValueError(f"the reference is given from {offsets[0]} Hz only")
    level = np.interp(np.log10(f), np.log10(offsets), levels)
    return 2 * 10 ** (level / 10)


# tables

def interpolate(table_f, table_s, f):
    """A positive spectrum at f, linear in log-log between its points; f must lie in the table."""
    table_f, table_s = np.asarray(table_f, float), np.asarray(table_s, float)
    f = np.asarray(f, float)
    if np.any(f < table_f[0] * (1 - 1e-9)) or np.any(f > table_f[-1] * (1 + 1e-9)):
        raise NoiseTableError(f"the table spans {table_f[0]:.4g} to {table_f[-1]:.4g} Hz, which does not "
                              f"hold {np.min(f):.4g} to {np.max(f):.4g} Hz")
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table_s)))


def read_spectrum(path, column, rows=10):
    """Frequency and one column of a noise table that wrdata wrote (names on the first line).

    Returns (f, density) for a density column such as onoise_spectrum (V/sqrt(Hz) or A/sqrt(Hz)).
    A missing or empty file, a line that is not numbers, fewer rows than asked, frequencies that
    do not rise, or a density that is negative or not finite, raises NoiseTableError.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise NoiseTableError(f"no noise table {path}")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    for name in ("frequency", column.lower()):
        if name not in names:
            raise NoiseTableError(f"{path} has no column {name} (it has {' '.join(names) or 'none'})")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise NoiseTableError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or len(data) < rows or data.shape[1] != len(names):
        raise NoiseTableError(f"{path} holds {len(data)} usable rows of {len(names)} columns, "
                              f"not {rows} or more")
    f, density = data[:, names.index("frequency")], data[:, names.index(column.lower())]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseTableError(f"{path}: the frequencies do not rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseTableError(f"{path}: {column} is negative or not finite")
    return f, density
