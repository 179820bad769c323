"""The loop sampled once a reference cycle: L(z), T(z) and the design figures."""

import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy.signal import lfilter

GRID_POINTS = 600
GRID_DECADES = 6
BISECTIONS = 36


@dataclass(frozen=True)
class Figures:
    fc: float
    f3db: float
    pm: float
    peaking_db: float
    stable: bool


@dataclass(frozen=True)
class SampledLoop:
    """The charge-pump loop from plain numbers (SI units, kvco in Hz/V, delay the divider's)."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: float
    fref: float
    gain: float = 1.0
    delay: float = 0.0

    def open_loop(self):
        """Numerator and denominator of L(z), coefficients of z^0, z^-1, z^-2, z^-3."""
        return open_loop_coefficients(self.icp, self.r, self.c1, self.c2, self.kvco, self.n, self.fref,
                                      self.gain, self.delay)

    def closed_loop(self):
        num, den = self.open_loop()
        return num, poly.polyadd(den, num)

    def open_loop_response(self, f):
        num, den = self.open_loop()
        return _evaluate(num[None, :], den[None, :], np.atleast_1d(np.asarray(f, float))[None, :], self.fref)[0]

    def closed_loop_response(self, f):
        loop = self.open_loop_response(f)
        return loop / (1 + loop)

    def figures(self):
        num, den = self.open_loop()
        return figures_batch(num[None, :], den[None, :], self.fref)[0]

    def step_response(self, cycles):
        """fb's time deviation at each reference edge, 0 .. cycles - 1, for a unit step of the
        reference edges at edge 0. The skew is this minus one."""
        num, den = self.closed_loop()
        return lfilter(num, den, np.ones(int(cycles)))


def open_loop_coefficients(icp, r, c1, c2, kvco, n, fref, gain=1.0, delay=0.0):
    """L(z) by impulse invariance of charge -> Z(s) -> Kvco / (N fref s).

    A charge q at reference edge 0 moves fb's edge m by K q g(m T - delay), with K = Kvco / (N fref)
    and g the integral of Z's impulse response,
        g(t) = (t + (tz - tp) (1 - exp(-t / tp))) / (C1 + C2),  tz = R C1,  tp = R C1 C2 / (C1 + C2).
    g(0) = 0, so the response has no step at t = 0+ and impulse invariance needs no half-sample term.
    Edge m = 0 is taken as unmoved: its ring crossing lies delay before the charge.
    """
    period = 1.0 / fref
    if not 0.0 <= delay < period:
        raise ValueError(f"the divider's delay {delay} s must lie within one reference period")
    ct = c1 + c2
    tz = r * c1
    tp = r * c1 * c2 / ct
    a = math.exp(-period / tp)
    # Form b a = exp((delay - T) / tp) in one exponent, because b alone overflows when C2 is tiny.
    ba = math.exp((delay - period) / tp)
    scale = gain * icp * kvco / (n * fref * ct)

    zm1 = [0.0, 1.0]
    integrator = [1.0, -1.0]
    pole = [1.0, -a]
    double = poly.polymul(integrator, integrator)

    # sum over m >= 1 of (m T - delay) z^-m
    ramp = poly.polysub(period * poly.polymul(zm1, pole),
                        delay * poly.polymul(zm1, poly.polymul(integrator, pole)))
    # sum over m >= 1 of (1 - b a^m) z^-m
    settle = poly.polysub(poly.polymul(zm1, poly.polymul(integrator, pole)),
                          ba * poly.polymul(zm1, double))
    num = scale * poly.polyadd(ramp, (tz - tp) * settle)
    den = poly.polymul(double, pole)
    return _pad(num), _pad(den)


def _pad(c, size=4):
    c = np.asarray(c, float)
    return np.concatenate([c, np.zeros(size - len(c))])[:size]


def _horner(c, w):
    shape = (-1,) + (1,) * (w.ndim - 1)
    out = np.zeros(w.shape, complex)
    for i in reversed(range(c.shape[1])):
        out = out * w + c[:, i].reshape(shape)
    return out


def _evaluate(num, den, f, fref):
    w = np.exp(-2j * np.pi * f / fref)
    return _horner(num, w) / _horner(den, w)


def _crossing(num, den, fref, grid, values, level, closed):
    """First frequency at which values (rows over grid) fall below level, refined by bisection."""
    below = values < level
    first = np.argmax(below, axis=1)
    found = below.any(axis=1) & (first > 0)
    first = np.where(found, first, 1)
    low, high = np.log(grid[first - 1]), np.log(grid[first])

    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        loop = _evaluate(num, den, np.exp(middle), fref)
        value = np.abs(loop / (1 + loop)) if closed else np.abs(loop)
        under = value < level
        high = np.where(under, middle, high)
        low = np.where(under, low, middle)

    return np.where(found, np.exp(0.5 * (low + high)), np.nan)


def figures_batch(num, den, fref):
    """Figures of many loops at one fref; num and den are (loops, 4) arrays."""
    num, den = np.atleast_2d(num), np.atleast_2d(den)
    grid = np.geomspace(fref * 10.0 ** -GRID_DECADES, 0.5 * fref * (1 - 1e-9), GRID_POINTS)
    loop = _evaluate(num, den, grid[None, :], fref)
    closed = np.abs(loop / (1 + loop))

    fc = _crossing(num, den, fref, grid, np.abs(loop), 1.0, closed=False)
    f3db = _crossing(num, den, fref, grid, closed, 1 / math.sqrt(2), closed=True)

    # The phase lies in (-360, 0] for these loops, and np.angle folds it into (-180, 180].
    phase = np.angle(_evaluate(num, den, np.nan_to_num(fc, nan=grid[0]), fref), deg=True)
    phase = np.where(phase > 0, phase - 360, phase)
    pm = np.where(np.isnan(fc), np.nan, 180 + phase)

    # Peak by a parabola in log f through the grid's three highest points.
    decibels = 20 * np.log10(closed)
    top = np.clip(np.argmax(decibels, axis=1), 1, len(grid) - 2)
    rows = np.arange(len(top))
    y0, y1, y2 = decibels[rows, top - 1], decibels[rows, top], decibels[rows, top + 1]
    curvature = np.minimum(y0 - 2 * y1 + y2, -1e-30)
    shift = 0.5 * (y0 - y2) / curvature
    peaking = y1 - 0.25 * (y0 - y2) * shift

    stable = _stable(den + num)

    return [Figures(float(a), float(b), float(c), float(d), bool(e))
            for a, b, c, d, e in zip(fc, f3db, pm, peaking, stable)]


def _stable(closed_den):
    """Every pole of 1 / (c0 + c1 z^-1 + c2 z^-2 + c3 z^-3) inside the unit circle."""
    c = closed_den / closed_den[:, :1]
    companion = np.zeros((len(c), 3, 3))
    companion[:, 0, :] = -c[:, 1:]
    companion[:, 1, 0] = 1
    companion[:, 2, 1] = 1
    poles = np.linalg.eigvals(companion)
    return np.max(np.abs(poles), axis=1) < 1 - 1e-12


@dataclass(frozen=True)
class OperatingPoint:
    band: int
    k: int
    rt: int
    n: int
    vctrl: float
    kvco: float
    icp: float


def operating_point(params, band, k, rt, n):
    """Lock level, local Kvco and Icp of a band, codes and N on a corner's fits."""
    vctrl = params.lock_level(band, n)
    return OperatingPoint(band, k, rt, n, vctrl, params.kvco(vctrl, band), params.icp(vctrl, k))


def loop_at(params, band, k, rt, n):
    """The sampled loop at a corner's lock level for a band, codes and N."""
    point = operating_point(params, band, k, rt, n)
    return SampledLoop(icp=point.icp, r=float(params.r[rt]), c1=params.c1, c2=params.c2, kvco=point.kvco,
                       n=n, fref=params.fref, gain=params.pfd_gain, delay=params.div_delay)


def main(argv):
    names = ("icp", "r", "c1", "c2", "kvco", "n", "fref", "gain", "delay")
    if not 7 <= len(argv) - 1 <= 9:
        print("usage: python -m model.smallsignal ICP R C1 C2 KVCO N FREF [GAIN [DELAY]]  (SI units)",
              file=sys.stderr)
        return 2
    loop = SampledLoop(**dict(zip(names, (float(a) for a in argv[1:]))))
    figures = loop.figures()
    print(f"fc_mhz = {figures.fc / 1e6:.4f}")
    print(f"f3db_mhz = {figures.f3db / 1e6:.4f}")
    print(f"pm_deg = {figures.pm:.2f}")
    print(f"peaking_db = {figures.peaking_db:.2f}")
    print(f"stable = {figures.stable}")
    print("step = " + " ".join(f"{v:.4f}" for v in loop.step_response(16)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
