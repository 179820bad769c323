"""The loop one reference cycle at a time, from a corner's block fits."""

import math

import numpy as np

from . import mash
from .network import Charging

STEPS_PER_PERIOD = 16
PUMP_SPLITS = 8
EPSILON = 1e-18
LIMITS = {"pd": 1, "cal": 1, "cs": 7, "band": 3, "k": 7, "rt": 3, "s": 4}
RESET_CONTROLS = {"pd": 1, "cal": 1, "cs": 4, "band": 1, "k": 2, "rt": 1, "s": 0}

# Window monitor
WINDOW_TAPS = (2 / 8, 6 / 8)        # vlo and vhi, fractions of vdd
WINDOW_HYSTERESIS_V = 0.020         # each comparator's, centred on its tap


class Window:
    """The window monitor's comparators: lo while vctrl lies below vlo, hi while it lies above vhi.

    Each switches hysteresis / 2 past its threshold, the tap plus its offset, and holds its level
    in between. Both are low in power-down. The loop updates them once a reference period, from
    vctrl at the period's end.
    """

    def __init__(self, hysteresis=WINDOW_HYSTERESIS_V, offsets=(0.0, 0.0)):
        if not hysteresis >= 0.0:
            raise ValueError(f"hysteresis {hysteresis} V must not be negative")
        self.hysteresis = float(hysteresis)
        self.offsets = tuple(float(offset) for offset in offsets)
        self.lo = 0
        self.hi = 0

    def thresholds(self, vdd):
        return tuple(tap * vdd + offset for tap, offset in zip(WINDOW_TAPS, self.offsets))

    def update(self, vctrl, vdd, pd=0):
        """The comparators' levels after vctrl; returns (lo, hi)."""
        if pd:
            self.lo = self.hi = 0
            return self.lo, self.hi
        half = 0.5 * self.hysteresis
        vlo, vhi = self.thresholds(vdd)
        if vctrl < vlo - half:
            self.lo = 1
        elif vctrl > vlo + half:
            self.lo = 0
        if vctrl > vhi + half:
            self.hi = 1
        elif vctrl < vhi - half:
            self.hi = 0
        return self.lo, self.hi


class Loop:
    """PFD, pump, filter, ring and divider between reference edges.

    Every call to advance() covers one reference period with that cycle's controls. The model
    starts as from power-up: pd = 1, cal = 1, vctrl and C1 at 0 V. While pd = 1 nothing drives
    vctrl (the bias and so the pump and its buffer are off), so it holds its level.

    In the fractional mode (advance's fractional, the word (N_int, F)) each fb cycle takes its
    modulus and phase move from model.mash, and the fb edge falls where the ring has run modulus +
    move / 10 + e[new phase] - e[old phase] periods, with phase_errors the ten phases' spacing
    errors e in VCO periods. The modulator starts from its reset state at the first terminal
    count in the mode, and when the mode ends the selector goes back to phase 0.
    """

    def __init__(self, params, phase_errors=None):
        errors = tuple(float(e) for e in (phase_errors if phase_errors is not None else (0.0,) * mash.PHASES))
        if len(errors) != mash.PHASES or not all(math.isfinite(e) for e in errors):
            raise ValueError(f"phase_errors must be {mash.PHASES} finite numbers, not {phase_errors!r}")
        self.phase_errors = errors
        self.params = params
        self.period = 1.0 / params.fref
        self.cycles = 0
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.skew = math.nan
        self.controls = dict(RESET_CONTROLS)
        self.window = Window()
        self._ring_on = False
        self._phase = 0.0
        self._modulus = 8
        self._fractional = None
        self._modulator = None
        self._pointer = 0
        self._fb_pending = []
        self._fb_last = None
        self._bias_at = math.inf
        self._tau = params.settle_tau_start()
        self._epsilon = EPSILON
        self._clear_pfd()

    @property
    def time(self):
        """Nominal start of the next reference period (s)."""
        return self.cycles * self.period

    def _clear_pfd(self):
        self._up = self._dn = False
        self._reset_at = None
        self._release_at = None
        self._single_live = False

    # lock placement

    def lock(self, band, k, rt, s, cs=None, fractional=None):
        """Place the loop in lock: vctrl and C1 at the lock level, fb's next edge on the next ref edge."""
        controls = dict(self.controls, pd=0, cal=0, band=band, k=k, rt=rt, s=s)
        if cs is not None:
            controls["cs"] = cs
        _check(controls)
        p = self.params
        self._set_fractional(fractional)
        self._modulator = None
        self._pointer = 0
        level = p.lock_level(band, _ratio(fractional) if fractional else 8 + s)
        self.vctrl = self.vc1 = level
        self.controls = controls
        self._ring_on = True
        self._modulus = self._next_length() if fractional else 8 + s
        self._phase = p.rings[band].value(level) * p.div_delay
        self._fb_pending = [self.time]
        self._fb_last = None
        self._bias_at = -math.inf
        self._clear_pfd()
        self.skew = 0.0

    # one reference period

    def advance(self, pd, cal, cs, band, k, rt, s, ref_delay=0.0, fractional=None):
        """Run one reference period; return fb's rising edges in it, in seconds from its nominal start.

        ref_delay moves this cycle's reference edge later (0 <= ref_delay < one period): a phase step
        is a delay held on every cycle from the step on. fractional is the word (N_int, F) while the
        fractional mode runs, or None.
        """
        controls = {"pd": int(pd), "cal": int(cal), "cs": int(cs), "band": int(band), "k": int(k),
                     "rt": int(rt), "s": int(s)}
        _check(controls)
        if not 0.0 <= ref_delay < self.period:
            raise ValueError(f"ref_delay {ref_delay} s lies outside one reference period")
        self._set_fractional(fractional)

        start = self.time
        self._change_controls(controls, start)
        end = start + self.period
        # Events closer than this are simultaneous. It grows with the rounding of the time itself.
        self._epsilon = max(EPSILON, 8 * math.ulp(end))
        t_ref = start + ref_delay
        ref_done = False
        fb_edges = []
        t = start

        # Events that fall on the period's end are left to the next cycle.
        while t < end - self._epsilon:
            ref_done = self._events(t, t_ref, ref_done, fb_edges)
            t = self._interval(t, self._next_event(t, t_ref, ref_done, end))

        self.cycles += 1
        self.window.update(self.vctrl, self.params.vdd, controls["pd"])
        self._measure_skew(t_ref, fb_edges)
        if fb_edges:
            self._fb_last = fb_edges[-1]
        return np.array(fb_edges) - start

    def _change_controls(self, new, start):
        old = self.controls
        p = self.params

        if new["pd"] and not old["pd"]:
            self._ring_on = False
            self._phase = 0.0
            self._modulator = None
            self._pointer = 0
            self._fb_pending = []
            self._fb_last = None
            self._bias_at = math.inf

        if not new["pd"] and old["pd"]:
            self._ring_on = True
            self._phase = 0.0
            self._modulus = 8 + new["s"]
            self._bias_at = start + p.bias_start
            self._tau = p.settle_tau_start()
        elif new["cal"] and (not old["cal"] or new["cs"] != old["cs"]):
            self._tau = p.settle_tau_step()

        # R shorted by cal
        if new["cal"] and not old["cal"]:
            shared = (p.c1 * self.vc1 + p.c2 * self.vctrl) / (p.c1 + p.c2)
            self.vctrl = self.vc1 = shared

        if new["pd"] or new["cal"]:
            self._clear_pfd()
        self.controls = new

    # PFD

    def _pfd_active(self):
        return not (self.controls["pd"] or self.controls["cal"])

    def _edge(self, which, t):
        if which == "up":
            if self._up:
                return
            self._up = True
        else:
            if self._dn:
                return
            self._dn = True

        if self._up and self._dn:
            self._release_at = None
            self._single_live = False
            if self._reset_at is None:
                self._reset_at = t + self.params.reset
        elif self.params.dead_zone > 0:
            self._release_at = t + self.params.dead_zone
        else:
            self._single_live = True

    def _events(self, t, t_ref, ref_done, fb_edges):
        p = self.params
        if self._reset_at is not None and self._reset_at <= t + self._epsilon:
            self._clear_pfd()

        # A single pulse that outlasts the dead zone gets the charge it was denied so far.
        if self._release_at is not None and self._release_at <= t + self._epsilon:
            self._release_at = None
            self._single_live = True
            up, down = p.pump(self.vctrl, self.controls["k"])
            current = up if self._up else -down
            if t >= self._bias_at:
                self.vctrl += p.pfd_gain * current * p.dead_zone / p.c2

        while self._fb_pending and self._fb_pending[0] <= t + self._epsilon:
            fb_edges.append(self._fb_pending.pop(0))
            if self._pfd_active():
                self._edge("dn", t)

        if not ref_done and t_ref <= t + self._epsilon:
            ref_done = True
            if self._pfd_active():
                self._edge("up", t)
        return ref_done

    def _next_event(self, t, t_ref, ref_done, end):
        following = [end]
        if not ref_done:
            following.append(t_ref)
        if self._fb_pending:
            following.append(self._fb_pending[0])
        for event in (self._reset_at, self._release_at, self._bias_at):
            if event is not None and event > t + self._epsilon:
                following.append(event)
        return min(following)

    # pump and filter

    def _current(self):
        p = self.params
        if not self._pfd_active() or not (self._up or self._dn):
            return 0.0
        up, down = p.pump(self.vctrl, self.controls["k"])
        if self.vctrl >= p.vdd:
            up = 0.0
        if self.vctrl <= 0.0:
            down = 0.0
        if self._up and self._dn:
            return up - down
        if not self._single_live:
            return 0.0
        return p.pfd_gain * (up if self._up else -down)

    def _trajectory(self, t):
        """A function of the time elapsed from t that gives vctrl and C1's voltage in this cycle's mode."""
        p = self.params
        vctrl, vc1 = self.vctrl, self.vc1
        biased = t >= self._bias_at - self._epsilon
        if self.controls["cal"]:
            if self.controls["pd"] or not biased:
                return lambda elapsed: (vctrl, vctrl)
            target = float(p.vcal[self.controls["cs"]])
            tau = self._tau

            def forced(elapsed):
                level = target + (vctrl - target) * math.exp(-elapsed / tau)
                return level, level
            return forced

        current = self._current() if biased and not self.controls["pd"] else 0.0
        return Charging(vctrl, vc1, current, float(p.r[self.controls["rt"]]), p.c1, p.c2).at

    def _interval(self, t, t_next):
        """Carry the state from t toward t_next; stop early at a terminal count of the divider."""
        p = self.params
        if self._pfd_active() and (self._up or self._dn):
            t_next = min(t_next, t + self.period / PUMP_SPLITS)
        span = t_next - t
        steps = max(1, math.ceil(span * STEPS_PER_PERIOD / self.period - 1e-9))
        dt = span / steps
        state = self._trajectory(t)

        if self._ring_on:
            ring = p.rings[self.controls["band"]]
            vdd = p.vdd
            phase = self._phase
            modulus = self._modulus
            f_before = max(ring.value(min(max(self.vctrl, 0.0), vdd)), 0.0)
            for step in range(1, steps + 1):
                vctrl = state(step * dt)[0]
                f_after = max(ring.value(min(max(vctrl, 0.0), vdd)), 0.0)
                increment = 0.5 * (f_before + f_after) * dt
                if phase + increment >= modulus:
                    # Within a step f is taken as linear in time, as the trapezoid rule has it.
                    a = 0.5 * (f_after - f_before) / dt
                    left = modulus - phase
                    x = 2 * left / (f_before + math.sqrt(max(f_before * f_before + 4 * a * left, 0.0)))
                    crossing = (step - 1) * dt + min(max(x, 0.0), dt)
                    self.vctrl, self.vc1 = state(crossing)
                    self._phase = 0.0
                    self._modulus = self._next_length()
                    self._schedule_fb(t + crossing + p.div_delay)
                    self._clamp()
                    return t + crossing
                phase += increment
                f_before = f_after
            self._phase = phase

        self.vctrl, self.vc1 = state(span)
        self._clamp()
        return t_next

    # divider

    def _set_fractional(self, word):
        if word is not None:
            word = (int(word[0]), int(word[1]))
            if not mash.allowed(*word):
                raise ValueError(f"the word N_int = {word[0]}, F = {word[1]} needs a modulus outside "
                                 f"{mash.MODULUS_MIN} to {mash.MODULUS_MAX}")
        self._fractional = word

    def _next_length(self):
        """VCO periods from this terminal count to the next fb edge."""
        if self._fractional is None and self._modulator is None and self._pointer == 0:
            return 8 + self.controls["s"]
        if self._fractional is None:
            self._modulator = None
            modulus, move = 8 + self.controls["s"], -self._pointer % mash.PHASES
        else:
            if self._modulator is None:
                self._modulator = mash.Mash(*self._fractional)
            self._modulator.n_int, self._modulator.fraction = self._fractional
            modulus, move = mash.split(self._modulator.step())
        old = self._pointer
        self._pointer = (old + move) % mash.PHASES
        errors = self.phase_errors
        return modulus + move / mash.TENTHS + errors[self._pointer] - errors[old]

    def _clamp(self):
        # The pump cannot drive vctrl past its rails; charge beyond them is lost.
        self.vctrl = min(max(self.vctrl, 0.0), self.params.vdd)

    def _schedule_fb(self, t):
        self._fb_pending.append(t)
        self._fb_pending.sort()

    def _measure_skew(self, t_ref, fb_edges):
        candidates = list(fb_edges)
        if self._fb_last is not None:
            candidates.append(self._fb_last)
        if self._fb_pending:
            candidates.append(self._fb_pending[0])
        if not candidates:
            self.skew = math.nan
            return
        nearest = min(candidates, key=lambda edge: abs(edge - t_ref))
        self.skew = nearest - t_ref


def _ratio(word):
    return word[0] + word[1] / mash.ACCUMULATOR


def _check(controls):
    for name, top in LIMITS.items():
        value = controls[name]
        if not 0 <= value <= top:
            raise ValueError(f"{name} = {value} lies outside 0 to {top}")
