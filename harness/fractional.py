"""Fractional mode measurements: the modulator's records, the mean count and the spur of a sequence."""

import math
import re

import numpy as np

from model import frac, mash


class FractionalError(ValueError):
    """A record or sequence does not hold what the measurement needs."""


# records of the modulator's testbench

_WORD = re.compile(r"word (\d+) (\d+)")
_DONE = re.compile(r"done (\d+) (\d+)")
_EDGES = re.compile(r"(?:[0-9a-f]{2})+")


def parse(text):
    """[(n_int, fraction, records)] from the testbench's output, records an (edges, 2) array of
    (modulus, phase) after each clk edge with run high.

    A line that is not a word, a line of hex pairs or the closing count, a digit that is x or z, a
    word with a count of edges other than the closing line's, or a missing closing line raises
    FractionalError."""
    words, done = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done is not None:
            raise FractionalError(f"line {number}: {line[:40]!r} after the closing line")
        if match := _WORD.fullmatch(line):
            words.append((int(match.group(1)), int(match.group(2)), []))
        elif match := _DONE.fullmatch(line):
            done = (int(match.group(1)), int(match.group(2)))
        elif _EDGES.fullmatch(line) and words:
            words[-1][2].append(line)
        else:
            raise FractionalError(f"line {number} does not parse: {line[:40]!r}")
    if done is None:
        raise FractionalError("the record has no closing line: the testbench did not finish")
    if done[0] != len(words):
        raise FractionalError(f"the closing line counts {done[0]} words, the record holds {len(words)}")
    parsed = []
    for n_int, fraction, lines in words:
        digits = np.frombuffer("".join(lines).encode(), np.uint8)
        values = np.where(digits >= ord("a"), digits - ord("a") + 10, digits - ord("0")).astype(np.int64)
        records = values.reshape(-1, 2)
        if len(records) != done[1]:
            raise FractionalError(f"word {n_int} {fraction}: {len(records)} edges, the closing line says {done[1]}")
        parsed.append((n_int, fraction, records))
    return parsed


def check_records(records, edges):
    """The first `edges` records as an int array, checked: moduli 7 to 15, phases 0 to 9."""
    records = np.asarray(records)
    if records.ndim != 2 or records.shape[1] != 2:
        raise FractionalError("records must be (modulus, phase) pairs")
    if len(records) < edges:
        raise FractionalError(f"{edges} edges wanted, the record has {len(records)}")
    records = records[:edges]
    if not np.issubdtype(records.dtype, np.integer):
        if not np.all(np.isfinite(records)) or np.any(records != np.round(records)):
            raise FractionalError("a record is not a whole number")
        records = records.astype(np.int64)
    modulus, phase = records[:, 0], records[:, 1]
    if np.any((modulus < mash.MODULUS_MIN) | (modulus > mash.MODULUS_MAX)):
        raise FractionalError(f"a modulus outside {mash.MODULUS_MIN} to {mash.MODULUS_MAX}")
    if np.any((phase < 0) | (phase >= mash.PHASES)):
        raise FractionalError(f"a phase outside 0 to {mash.PHASES - 1}")
    return records.astype(np.int64)


def cycles(pairs, count):
    """Lengths (tenths) and the phase after each move of `count` cycles, from count + 1 records.

    After edge k the modulus is cycle k's and the phase is the one after cycle k - 1's move, so
    cycle k lasts 10 modulus_k + (phase_k+1 - phase_k) mod 10 tenths."""
    pairs = check_records(pairs, count + 1)
    moves = np.mod(np.diff(pairs[:, 1]), mash.PHASES)
    return mash.TENTHS * pairs[:count, 0] + moves, pairs[1:, 1]


def expected(n_int, fraction, count):
    """model.mash's records for count edges: its modulus and the phase one cycle behind."""
    sequence = mash.sequence(n_int, fraction, count)
    return np.array([(modulus, sequence[k - 1][2] if k else 0) for k, (modulus, _, _) in enumerate(sequence)],
                    np.int64)


def mismatches(pairs, n_int, fraction, count):
    """Edges of the first count at which the records differ from model.mash's."""
    return int(np.count_nonzero(np.any(check_records(pairs, count) != expected(n_int, fraction, count), axis=1)))


# mean count

def _lengths(lengths):
    lengths = np.asarray(lengths)
    if lengths.ndim != 1 or len(lengths) == 0:
        raise FractionalError("a sequence of cycle lengths must be one-dimensional and not empty")
    if not np.issubdtype(lengths.dtype, np.integer):
        if not np.all(np.isfinite(lengths)) or np.any(lengths != np.round(lengths)):
            raise FractionalError("a cycle length is not a whole number of tenths")
    return lengths.astype(np.int64)


def mean_error_ppm(lengths, n_int, fraction):
    """The mean cycle length (tenths) against the word's W = 10 (N_int + F / 2^16), in ppm.

    The sum is kept in whole units of 2^-16 tenths, so only the last division rounds."""
    lengths = _lengths(lengths)
    whole, rest = mash.word(n_int, fraction)
    target = whole * mash.ACCUMULATOR + rest
    excess = int(lengths.sum()) * mash.ACCUMULATOR - len(lengths) * target
    return 1e6 * excess / (len(lengths) * target)


# spur

def edge_errors(lengths, phases, n_int, fraction, spacing=None):
    """Each fb edge's time error (VCO periods) after each cycle: the sum of y - W so far over ten,
    plus e[phase] - e[0] for spacing errors e of the ten phases (VCO periods)."""
    lengths = _lengths(lengths)
    phases = np.asarray(phases)
    if phases.shape != lengths.shape:
        raise FractionalError(f"{len(phases)} phases for {len(lengths)} cycles")
    if np.any((phases < 0) | (phases >= mash.PHASES)) or np.any(phases != np.round(phases)):
        raise FractionalError(f"a phase outside 0 to {mash.PHASES - 1}")
    errors, _ = frac.edge_parts(lengths, phases, n_int, fraction)
    if spacing is not None:
        spacing = np.asarray(spacing, float)
        if spacing.shape != (mash.PHASES,) or not np.all(np.isfinite(spacing)):
            raise FractionalError(f"spacing errors must be {mash.PHASES} finite numbers")
        errors = errors + spacing[phases.astype(int)] - spacing[0]
    return errors


def tones(errors, fref):
    """Offsets (Hz) and peak amplitudes of the lines of a sequence sampled at fref, one whole
    period long. With no leakage and no noise in one period, every bin is a line of its own."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 4:
        raise FractionalError("a spur needs one period of four edges or more")
    if not np.all(np.isfinite(errors)):
        raise FractionalError("an edge error is not a finite number")
    if not fref > 0:
        raise FractionalError("fref must be positive")
    count = len(errors)
    spectrum = np.fft.rfft(errors)[1:count // 2 + 1]
    amplitude = 2 * np.abs(spectrum) / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    return fref * np.arange(1, count // 2 + 1) / count, amplitude


def spur(errors, closed, fref):
    """The largest spur of the output phase (dBc) and its offset (Hz), from one period of fb edge
    errors (VCO periods) through the closed loop T (a function of offset in Hz).

    An edge error of x VCO periods moves the output by 2 pi T x radians, so a line of amplitude a
    gives a peak phase beta = 2 pi |T| a, and sidebands of beta / 2."""
    offsets, amplitude = tones(errors, fref)
    response = np.abs(np.asarray(closed(offsets), complex))
    if response.shape != offsets.shape or not np.all(np.isfinite(response)):
        raise FractionalError("the closed loop's response is not finite at every offset")
    beta = 2 * math.pi * response * amplitude
    top = int(np.argmax(beta))
    if beta[top] <= 0:
        raise FractionalError("the sequence holds no tone")
    return float(20 * np.log10(beta[top] / 2)), float(offsets[top])
