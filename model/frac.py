"""The fractional mode through the loop: the modulator's quantisation noise and the phases' spur."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mash, noise, trim
from .bands import nearest_middle
from .params import load
from .smallsignal import SampledLoop, loop_at

ROOT = Path(__file__).resolve().parent.parent
TT_SET = ROOT / "tests" / "cases" / "params_tt.json"
TRIM_TABLE = ROOT / "rtl" / "illoc_trim_table.svh"

TENTH = 0.1              # the pointer's step (VCO periods)
WHOLE = 1.0
COUNT_CYCLES = 32        # fb counts over 256 reference cycles at N = 8, per Hz over fref

# The 16-bit MASH 1-1 is back in its reset state after 2^17 cycles, whatever the word.
PERIOD = 2 * mash.ACCUMULATOR

SPACING_3SIGMA = 0.004   # each phase's spacing error (VCO periods)
SPACING_WIDE_3SIGMA = 0.01
DRAWS = 400
PERCENTILE = 99
SEED = 1
CANDIDATES = 256         # bins evaluated in full before the rest are bounded


# quantisation noise

def quantisation_edges(f, fref, step):
    """One-sided PSD (VCO periods^2/Hz) of fb's edge error under a white quantiser of `step`.

    The edge error is the running sum of y - W, which for a MASH 1-1 is -(1 - z^-1) e2, e2 the
    second stage's error: white, uniform over one step, of variance step^2 / 12 over the Nyquist band.
    """
    f = np.asarray(f, float)
    return step ** 2 / 12 * 2 / fref * np.abs(1 - np.exp(-2j * np.pi * f / fref)) ** 2


def quantisation_phase(loop, f, step):
    """Output phase (rad^2/Hz): an edge error of x VCO periods moves the output by 2 pi T x."""
    closed = loop.closed_loop_response(np.asarray(f, float))
    return (2 * np.pi) ** 2 * np.abs(closed) ** 2 * quantisation_edges(f, loop.fref, step)


def quantisation_jitter(loop, step, band=noise.BAND):
    """rms time jitter (s) of the quantisation alone, integrated over band, at N fref."""
    f = noise.grid(*band)
    return noise.jitter(f, quantisation_phase(loop, f, step), loop.n * loop.fref)


# the loop calibration leaves

@dataclass(frozen=True)
class Calibrated:
    band: int
    k: int
    rt: int
    dc: int
    level: float
    loop: SampledLoop


def calibrated(params, n, table):
    """The band whose lock level lies nearest the window's middle, and the trim table's codes for
    the count difference over the two taps that bracket that level, rounded to a whole count.

    The logic's band search weighs its counts and its gain step may centre the chord on a tap near
    the level, so this is the loop it aims at rather than a replay of its steps."""
    band, _ = nearest_middle(params, n)
    level = params.lock_level(band, n)

    taps = params.vcal
    below = int(np.searchsorted(taps, level)) - 1
    if not 0 <= below < len(taps) - 1:
        raise ValueError(f"the lock level {level:.3f} V lies outside the taps")
    step = float(params.frequency(taps[below + 1], band) - params.frequency(taps[below], band))
    dc = int(round(COUNT_CYCLES * step / params.fref))
    codes = trim.apply(table, dc, n)
    if codes is None:
        raise ValueError(f"dc = {dc} at N = {n:.5f} lies below the trim table (cal_fail)")
    k, rt = codes
    return Calibrated(band, k, rt, dc, level, loop_at(params, band, k, rt, n))


# the words of the spur figure

NEAR = (1, 655, 1311, 1966, 3277, 6554, 32767, 63570, 64881, 65535)
DRAWN = 23


def fractions():
    """64 words (N_int, F) from N = 8 to 12: near each integer and tenth, near the loop's
    bandwidth (pointer turns of 0.01 to 0.05 a cycle either way), 11.01 and 11.5, and 23 more
    drawn with a fixed seed."""
    words = [(n_int, fraction) for n_int in range(8, 12) for fraction in NEAR]
    words.append((11, 1 << 15))
    rng = np.random.default_rng(SEED)
    while len(words) < len(NEAR) * 4 + 1 + DRAWN:
        word = (int(rng.integers(8, 12)), int(rng.integers(1, mash.ACCUMULATOR)))
        if word not in words:
            words.append(word)
    if not all(mash.allowed(*word) for word in words):
        raise RuntimeError("a word of the list is not allowed")
    return words


def ratio(n_int, fraction):
    return n_int + fraction / mash.ACCUMULATOR


# the spur

def edge_parts(lengths, phases, n_int, fraction):
    """The quantisation part of each fb edge's time error (VCO periods), sum of y - W over the
    cycles so far, over ten, and the phase selected after each cycle, from cycle lengths in
    tenths. The sums are kept in whole units of 2^-16 tenths, so they stay exact."""
    lengths = np.asarray(lengths, np.int64)
    whole, rest = mash.word(n_int, fraction)
    excess = np.cumsum(lengths * mash.ACCUMULATOR - (whole * mash.ACCUMULATOR + rest))
    return excess / (mash.TENTHS * mash.ACCUMULATOR), np.asarray(phases, np.int64)


def model_parts(n_int, fraction, cycles=PERIOD):
    """edge_parts of model.mash's sequence from reset."""
    sequence = np.array(mash.sequence(n_int, fraction, cycles), np.int64)
    return edge_parts(mash.TENTHS * sequence[:, 0] + sequence[:, 1], sequence[:, 2], n_int, fraction)


def draws(sigma3, count=DRAWS, seed=SEED):
    """count draws of the ten phases' spacing errors (VCO periods), normal, 3 sigma = sigma3."""
    return np.random.default_rng(seed).standard_normal((count, mash.PHASES)) * sigma3 / 3


def line_weights(cycles, closed):
    """Peak output phase (rad) per unit |DFT| at bins 1 .. cycles / 2 of a sequence one period long:
    2 pi |T| times 2 / cycles, or 1 / cycles at the Nyquist bin."""
    scale = np.full(cycles // 2, 2.0 / cycles)
    if cycles % 2 == 0:
        scale[-1] = 1.0 / cycles
    return 2 * np.pi * np.abs(closed) * scale


def spur_draws(quantisation, phases, closed, spacing):
    """Each draw's largest output spur (dBc) and its bin, from one period of the sequence.

    The edge error is q_k + e[p_k] - e[p_0], linear in e, so its transform is Q + sum over p of
    e_p I_p, I_p the transform of phase p's indicator, and eleven transforms serve every draw. The
    record is one whole period, so every bin is a line of the sequence: each bin is a tone. closed
    is T at bins 1 .. cycles / 2. A bin is left out when Cauchy-Schwarz's bound on it lies below
    every draw's best of the CANDIDATES highest bounds, which cannot change any draw's largest."""
    quantisation = np.asarray(quantisation, float)
    cycles = len(quantisation)
    weights = line_weights(cycles, closed)
    q = np.fft.rfft(quantisation)[1:cycles // 2 + 1]
    indicators = np.array([np.fft.rfft(phases == p)[1:cycles // 2 + 1] for p in range(mash.PHASES)])
    spacing = np.atleast_2d(spacing)

    bound = weights * (np.abs(q) + np.linalg.norm(indicators, axis=0) * np.linalg.norm(spacing, axis=1).max())
    candidates = np.argsort(bound)[-CANDIDATES:]

    def exact(bins):
        return weights[bins] * np.abs(q[bins] + spacing @ indicators[:, bins])

    lower = exact(candidates).max(axis=1).min()
    kept = np.nonzero(bound >= lower)[0]
    best = np.zeros(len(spacing))
    where = np.zeros(len(spacing), int)
    for start in range(0, len(kept), 4096):
        bins = kept[start:start + 4096]
        values = exact(bins)
        column = values.argmax(axis=1)
        better = values[np.arange(len(spacing)), column] > best
        best = np.where(better, values[np.arange(len(spacing)), column], best)
        where = np.where(better, bins[column] + 1, where)
    return 20 * np.log10(np.maximum(best, 1e-300) / 2), where


@dataclass(frozen=True)
class Spur:
    n_int: int
    fraction: int
    band: int
    k: int
    rt: int
    percentile: tuple        # spur at PERCENTILE of the draws, one for each spacing set (dBc)
    offset: tuple            # the offset of the worst draw's spur (Hz), for each set


def fraction_spur(params, table, n_int, fraction, spacings, parts=None):
    """The spur at PERCENTILE of the draws at one word, on the loop calibration leaves there.
    parts is (quantisation, phases) of one period, model.mash's own when not given."""
    quantisation, phases = parts if parts is not None else model_parts(n_int, fraction)
    if len(quantisation) != PERIOD or len(phases) != PERIOD:
        raise ValueError(f"the spur needs the {PERIOD} cycles of one period")
    cal = calibrated(params, ratio(n_int, fraction), table)
    f = params.fref * np.arange(1, PERIOD // 2 + 1) / PERIOD
    closed = cal.loop.closed_loop_response(f)
    found, offsets = [], []
    for spacing in spacings:
        spurs, bins = spur_draws(quantisation, phases, closed, spacing)
        found.append(float(np.percentile(spurs, PERCENTILE)))
        offsets.append(float(f[bins[np.argmax(spurs)] - 1]))
    return Spur(n_int, fraction, cal.band, cal.k, cal.rt, tuple(found), tuple(offsets))


def main(argv):
    if len(argv) != 1:
        print("usage: python -m model.frac", file=sys.stderr)
        return 2
    params = load(TT_SET)
    table = trim.read(TRIM_TABLE)
    cal = calibrated(params, 11.5, table)
    figures = cal.loop.figures()
    print(f"tt, N = 11.5: band {cal.band}, k = {cal.k}, rt = {cal.rt}, dc = {cal.dc}, lock level "
          f"{cal.level:.3f} V, f3db {figures.f3db / 1e6:.3f} MHz, PM {figures.pm:.1f} deg")
    for name, step in (("tenth", TENTH), ("whole", WHOLE)):
        print(f"quantisation_{name}_ps = {quantisation_jitter(cal.loop, step) * 1e12:.3f}")

    spacings = (draws(SPACING_3SIGMA), draws(SPACING_WIDE_3SIGMA))
    spurs = []
    for n_int, fraction in fractions():
        spur = fraction_spur(params, table, n_int, fraction, spacings)
        spurs.append(spur)
        print(f"N = {ratio(n_int, fraction):.6f} ({n_int}, {fraction}): band {spur.band}, k {spur.k}, "
              f"rt {spur.rt}, spur {spur.percentile[0]:.2f} dBc at 0.4%, {spur.percentile[1]:.2f} at 1% "
              f"(worst draw at {spur.offset[0] / 1e3:.1f} kHz)", flush=True)
    for set_index, name in enumerate(("spur_dbc", "spur_1pct_dbc")):
        worst = max(spurs, key=lambda spur: spur.percentile[set_index])
        print(f"{name} = {worst.percentile[set_index]:.3f} at N = {ratio(worst.n_int, worst.fraction):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
