"""The corner's parameter set: loading, checking and the fitted curves."""

import json
import math
from bisect import bisect_right
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

FORMAT = "illoc-params-1"
BANDS = 4
CODES = 8
TRIMS = 4
TAPS = 8
SETTLE_BAND_V = 1e-3

SCHEMA = {
    "format": None, "corner": None, "vdd": None, "temp": None, "source": None, "run": None,
    "fref_hz": None,
    "vco": {"vctrl_v", "freq_hz"},
    "cp": {"vctrl_v", "up_a", "dn_a"},
    "lf": {"r_ohm", "c1_f", "c2_f"},
    "pfd": {"gain", "reset_s", "dead_zone_s"},
    "div": {"delay_s"},
    "bias": {"start_s"},
    "cal": {"vcal_v", "settle_pd_s", "settle_step_s"},
}


class ParameterError(ValueError):
    """The parameter set is missing something, or holds a value the model cannot use."""


def _number(value, where, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {value} must be positive")
    if nonnegative and value < 0:
        raise ParameterError(f"{where}: {value} must not be negative")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ParameterError(f"{where}: expected a non-empty string, found {value!r}")
    return value


def _vector(value, where, length=None, positive=False, nonnegative=False, increasing=False):
    if not isinstance(value, list):
        raise ParameterError(f"{where}: expected a list, found {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where}: {len(value)} values where {length} are needed")
    array = np.array([_number(v, f"{where}[{i}]", positive, nonnegative) for i, v in enumerate(value)])
    if increasing and np.any(np.diff(array) <= 0):
        i = int(np.nonzero(np.diff(array) <= 0)[0][0])
        raise ParameterError(f"{where}: not increasing at index {i + 1} ({array[i]} then {array[i + 1]})")
    return array


def _table(value, where, rows, columns, increasing=False):
    if not isinstance(value, list):
        raise ParameterError(f"{where}: expected a list of {rows} rows, found {type(value).__name__}")
    if len(value) != rows:
        raise ParameterError(f"{where}: {len(value)} rows where {rows} are needed")
    return np.array([_vector(row, f"{where}[{i}]", columns, positive=True, increasing=increasing)
                     for i, row in enumerate(value)])


def _section(data, name):
    if name not in data:
        raise ParameterError(f"missing key {name!r}")
    section = data[name]
    if not isinstance(section, dict):
        raise ParameterError(f"{name}: expected an object, found {type(section).__name__}")
    missing = sorted(SCHEMA[name] - section.keys())
    unknown = sorted(section.keys() - SCHEMA[name])
    if missing:
        raise ParameterError(f"{name}: missing key {missing[0]!r}")
    if unknown:
        raise ParameterError(f"{name}: unknown key {unknown[0]!r}")
    return section


class Curve:
    """A monotone (PCHIP) fit through measured points, extended past its ends along its end slopes
    or, with flat_ends, held at its end values."""

    def __init__(self, x, y, flat_ends=False):
        fit = PchipInterpolator(x, y)
        self.fit = fit
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.low, self.high = float(x[0]), float(x[-1])
        self.ends = (float(y[0]), float(y[-1]))
        self.slope_ends = (0.0, 0.0) if flat_ends else (float(fit(x[0], 1)), float(fit(x[-1], 1)))
        self.breaks = fit.x
        self.coefficients = fit.c
        self._break_list = [float(b) for b in fit.x[:-1]]
        self._coefficient_rows = [tuple(float(c) for c in column) for column in fit.c.T]

    def __call__(self, v):
        """The fit at an array of points."""
        v = np.asarray(v, float)
        inside = np.minimum(np.maximum(v, self.low), self.high)
        i = np.searchsorted(self.breaks, inside, side="right") - 1
        i = np.minimum(np.maximum(i, 0), len(self.breaks) - 2)
        dx = inside - self.breaks[i]
        c = self.coefficients
        value = ((c[0, i] * dx + c[1, i]) * dx + c[2, i]) * dx + c[3, i]
        value += self.slope_ends[0] * np.minimum(v - self.low, 0.0) + self.slope_ends[1] * np.maximum(v - self.high, 0.0)
        return value

    def value(self, v):
        """The fit at one point, without numpy's overhead."""
        if v <= self.low:
            return self.ends[0] + self.slope_ends[0] * (v - self.low)
        if v >= self.high:
            return self.ends[1] + self.slope_ends[1] * (v - self.high)
        i = bisect_right(self._break_list, v) - 1
        c3, c2, c1, c0 = self._coefficient_rows[i]
        dx = v - self._break_list[i]
        return ((c3 * dx + c2) * dx + c1) * dx + c0

    def slope(self, v):
        v = float(v)
        if v < self.low:
            return self.slope_ends[0]
        if v > self.high:
            return self.slope_ends[1]
        return float(self.fit(v, 1))


class Fits:
    """A fixed number of fits, each made by make(index) when it is first asked for."""

    def __init__(self, make, count):
        self._make = make
        self._made = [None] * count

    def __len__(self):
        return len(self._made)

    def __getitem__(self, index):
        index = range(len(self._made))[index]
        if self._made[index] is None:
            self._made[index] = self._make(index)
        return self._made[index]


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temp: float
    source: str
    run: str
    fref: float
    vco_vctrl: np.ndarray
    vco_freq: np.ndarray
    cp_vctrl: np.ndarray
    cp_up: np.ndarray
    cp_dn: np.ndarray
    r: np.ndarray
    c1: float
    c2: float
    pfd_gain: float
    reset: float
    dead_zone: float
    div_delay: float
    bias_start: float
    vcal: np.ndarray
    settle_pd: float
    settle_step: float

    def __post_init__(self):
        # Each fit is made once, on its first use, because the time-domain model calls it every
        # interval. A drift blends a new set every reference cycle, and a cycle uses one band and
        # one code.
        rings = Fits(lambda b: Curve(self.vco_vctrl, self.vco_freq[b]), BANDS)
        ups = Fits(lambda k: Curve(self.cp_vctrl, self.cp_up[k], flat_ends=True), CODES)
        downs = Fits(lambda k: Curve(self.cp_vctrl, self.cp_dn[k], flat_ends=True), CODES)
        object.__setattr__(self, "rings", rings)
        object.__setattr__(self, "pumps", (ups, downs))

    def frequency(self, vctrl, band):
        """Ring frequency (Hz) at vctrl on a band, never below zero."""
        return np.maximum(self.rings[band](vctrl), 0.0)

    def kvco(self, vctrl, band):
        return self.rings[band].slope(vctrl)

    def pump(self, vctrl, k):
        """Source and sink currents (A, both positive) of code k at vctrl."""
        ups, downs = self.pumps
        return ups[k].value(vctrl), downs[k].value(vctrl)

    def icp(self, vctrl, k):
        up, down = self.pump(vctrl, k)
        return 0.5 * (up + down)

    def lock_level(self, band, n):
        """The vctrl at which the band's curve gives N fref."""
        target = n * self.fref
        curve = self.rings[band]
        low, high = curve.y[0], curve.y[-1]
        if not low <= target <= high:
            raise ValueError(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz over its measured "
                             f"vctrl, which does not hold N fref = {target / 1e6:.1f} MHz")
        if target == low:
            return float(curve.x[0])
        if target == high:
            return float(curve.x[-1])
        return brentq(lambda v: float(curve(v)) - target, curve.x[0], curve.x[-1], xtol=1e-12, rtol=1e-14)

    def settle_tau_step(self):
        """Time constant of the cal forcing that settles a vdd/8 tap step to 1 mV in settle_step."""
        return self.settle_step / math.log(self.vdd / 8 / SETTLE_BAND_V)

    def settle_tau_start(self):
        """Time constant of the cal forcing after the bias starts. The bench takes settle_pd from
        pd falling with vctrl at 0 and cs = 4, so the forcing has settle_pd - start_s to bring
        vctrl from 0 to within 1 mV of tap 4."""
        return (self.settle_pd - self.bias_start) / math.log(self.vcal[4] / SETTLE_BAND_V)


def blend(a, b, fraction):
    """Every fitted figure of a and b, linearly interpolated: a at fraction 0, b at 1.

    Curves are blended point by point, their vctrl grids too, so both sets need the same number
    of points on every curve. The names say which two sets and how far between them.
    """
    fraction = _number(fraction, "fraction")
    if not 0.0 <= fraction <= 1.0:
        raise ParameterError(f"fraction {fraction} lies outside 0 to 1")
    if fraction == 0.0:
        return a
    if fraction == 1.0:
        return b
    values = {}
    for field in fields(Parameters):
        first, second = getattr(a, field.name), getattr(b, field.name)
        if isinstance(first, str):
            values[field.name] = first if first == second else f"{first} to {second} at {fraction:g}"
            continue
        if np.shape(first) != np.shape(second):
            raise ParameterError(f"{field.name}: shapes {np.shape(first)} and {np.shape(second)} do not blend")
        mixed = (1.0 - fraction) * np.asarray(first, float) + fraction * np.asarray(second, float)
        values[field.name] = float(mixed) if np.ndim(mixed) == 0 else mixed
    return Parameters(**values)


def validate(data):
    """Check a parameter set (the parsed JSON) and return it as Parameters."""
    if not isinstance(data, dict):
        raise ParameterError(f"expected a JSON object, found {type(data).__name__}")
    unknown = sorted(data.keys() - SCHEMA.keys())
    if unknown:
        raise ParameterError(f"unknown key {unknown[0]!r}")
    if "format" not in data:
        raise ParameterError("missing key 'format'")
    if data["format"] != FORMAT:
        raise ParameterError(f"format {data['format']!r} is not {FORMAT!r}")
    for key in ("corner", "vdd", "temp", "source", "run", "fref_hz"):
        if key not in data:
            raise ParameterError(f"missing key {key!r}")

    vdd = _number(data["vdd"], "vdd", positive=True)
    vco = _section(data, "vco")
    cp = _section(data, "cp")
    lf = _section(data, "lf")
    pfd = _section(data, "pfd")
    div = _section(data, "div")
    bias = _section(data, "bias")
    cal = _section(data, "cal")

    vco_vctrl = _vector(vco["vctrl_v"], "vco.vctrl_v", nonnegative=True, increasing=True)
    cp_vctrl = _vector(cp["vctrl_v"], "cp.vctrl_v", nonnegative=True, increasing=True)
    for name, grid in (("vco.vctrl_v", vco_vctrl), ("cp.vctrl_v", cp_vctrl)):
        if len(grid) < 2:
            raise ParameterError(f"{name}: a curve needs two points or more")
        if grid[-1] > vdd:
            raise ParameterError(f"{name}: {grid[-1]} V lies above vdd = {vdd} V")

    vcal = _vector(cal["vcal_v"], "cal.vcal_v", TAPS, nonnegative=True, increasing=True)
    if vcal[-1] > vdd:
        raise ParameterError(f"cal.vcal_v: tap 7 at {vcal[-1]} V lies above vdd = {vdd} V")
    if vcal[4] <= SETTLE_BAND_V:
        raise ParameterError(f"cal.vcal_v: tap 4 at {vcal[4]} V leaves nothing to settle")
    bias_start = _number(bias["start_s"], "bias.start_s", nonnegative=True)
    settle_pd = _number(cal["settle_pd_s"], "cal.settle_pd_s", positive=True)
    if settle_pd <= bias_start:
        raise ParameterError(f"cal.settle_pd_s: {settle_pd} s is not after the bias starts ({bias_start} s)")

    fref = _number(data["fref_hz"], "fref_hz", positive=True)
    reset = _number(pfd["reset_s"], "pfd.reset_s", positive=True)
    div_delay = _number(div["delay_s"], "div.delay_s", nonnegative=True)
    for name, value in (("pfd.reset_s", reset), ("div.delay_s", div_delay)):
        if value >= 0.5 / fref:
            raise ParameterError(f"{name}: {value} s is not short against the reference period")

    return Parameters(
        corner=_text(data["corner"], "corner"),
        vdd=vdd,
        temp=_number(data["temp"], "temp"),
        source=_text(data["source"], "source"),
        run=_text(data["run"], "run"),
        fref=fref,
        vco_vctrl=vco_vctrl,
        vco_freq=_table(vco["freq_hz"], "vco.freq_hz", BANDS, len(vco_vctrl), increasing=True),
        cp_vctrl=cp_vctrl,
        cp_up=_table(cp["up_a"], "cp.up_a", CODES, len(cp_vctrl)),
        cp_dn=_table(cp["dn_a"], "cp.dn_a", CODES, len(cp_vctrl)),
        r=_vector(lf["r_ohm"], "lf.r_ohm", TRIMS, positive=True),
        c1=_number(lf["c1_f"], "lf.c1_f", positive=True),
        c2=_number(lf["c2_f"], "lf.c2_f", positive=True),
        pfd_gain=_number(pfd["gain"], "pfd.gain", positive=True),
        reset=reset,
        dead_zone=_number(pfd["dead_zone_s"], "pfd.dead_zone_s", nonnegative=True),
        div_delay=div_delay,
        bias_start=bias_start,
        vcal=vcal,
        settle_pd=settle_pd,
        settle_step=_number(cal["settle_step_s"], "cal.settle_step_s", positive=True),
    )


def load(path):
    """Read and check a parameter set from a JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from error
    try:
        return validate(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error
